* DECT supply current of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode and the part losses
.param fc = {f_dect}
.param vmode = {vdd}
.param vgate = {vg_dect}
.param two_pi = 6.283185307179586

* drive the supplies and the gate
Vdd VDD 0 {vdd}
Vrepl VDD REPL 0
Vmode MODE 0 {vmode}
Vvg VG 0 {vgate}

* feed the 50 ohm source through the DC block and the inductors
Vsrc SRC 0 dc 0
Rsrc SRC PIN 50
Cin PIN CINB {cin}
Rcin CINB LGA {1/(two_pi*fc*cin*q_cap)}
Lg LGA LGB {lg}
Rlg LGB RFIN {two_pi*fc*lg/q_ind}
Ls RFSRC LSB {ls}
Rls LSB 0 {two_pi*fc*ls/q_ind}

xdut RFIN RFSRC RFOUT MODE VG REPL VDD 0 lna_top

* load RFOUT
Cload RFOUT 0 {cload}

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* Read the Vdd source alone, because Vrepl draws the replica current from the VDD node.
let idd_ma = -1000*i(vdd)
print idd_ma
.endc
.end
