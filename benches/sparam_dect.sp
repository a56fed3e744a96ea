* DECT S-parameters of lna_top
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

* feed port 1 through the DC block and the inductors
Vp1 PIN 0 dc 0 ac 1 portnum 1 z0 50
Cin PIN CINB {cin}
Rcin CINB LGA {1/(two_pi*fc*cin*q_cap)}
Lg LGA LGB {lg}
Rlg LGB RFIN {two_pi*fc*lg/q_ind}
Ls RFSRC LSB {ls}
Rls LSB 0 {two_pi*fc*ls/q_ind}

xdut RFIN RFSRC RFOUT MODE VG REPL VDD 0 lna_top

* load RFOUT and reach port 2 through its DC block
Cload RFOUT 0 {cload}
Cout RFOUT POUT {cblock_out}
Vp2 POUT 0 dc 0 ac 0 portnum 2 z0 50

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* sweep the match across the band in 1 MHz steps
sp lin 41 1.88g 1.92g
let s11_db = db(S_1_1)
let s11_centre_db = s11_db[20]
let s11_max_db = vecmax(s11_db)
print s11_centre_db s11_max_db

* sweep the stability from 0.1 to 10 GHz
sp dec 100 0.1g 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(k)
print k_min
.endc
.end
