* Bluetooth input-stage transconductance of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode and the part losses
.param fc = {f_bt}
.param vmode = 0
.param vgate = {vg_bt}
.param two_pi = 6.283185307179586

* drive the supplies and the gate
Vdd VDD 0 {vdd}
Vrepl VDD REPL 0
Vmode MODE 0 {vmode}
Vvg VG 0 {vgate}

* feed the 50 ohm source through the DC block and the inductors
Vsrc SRC 0 dc 0 ac 1
Rsrc SRC PIN 50
Cin PIN CINB {cin}
Rcin CINB LGA {1/(two_pi*fc*cin*q_cap)}
Lg LGA LGB {lg}
Rlg LGB RFIN {two_pi*fc*lg/q_ind}
Ls RFSRC LSB {ls}
Rls LSB 0 {two_pi*fc*ls/q_ind}

xdut RFIN RFSRC RFOUT MODE VG REPL VDD 0 lna_top

* load RFOUT and short it at AC through 1 nF and a 0 V source
Cload RFOUT 0 {cload}
Cshort RFOUT SHORT {cblock_out}
Vshort SHORT 0 0

* carry the target into the control block as a node voltage
Vtarget TARGET 0 {gm_bt}

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc
let gm_target = v(target)
set target = "$&gm_target"

* read the drain current over the gate-source voltage at 100 MHz
ac lin 1 100meg 100meg
let gm_ac = mag(i(vshort))/mag(v(rfin) - v(rfsrc))
let gm_error_pct = 100*(gm_ac - $target)/$target
print gm_ac gm_error_pct
.endc
.end
