* Supplies, gate bias, input network and load of lna_top
* The including deck sets fc, vmode and vgate, and drives node PIN.
.param two_pi = 6.283185307179586

* drive the supplies and the gate
Vdd VDD 0 {vdd}
Vrepl VDD REPL 0
Vmode MODE 0 {vmode}
Vvg VG 0 {vgate}

* reach RFIN through the DC block and Lg, and return RFSRC through Ls
Cin PIN CINB {cin}
Rcin CINB LGA {1/(two_pi*fc*cin*q_cap)}
Lg LGA LGB {lg}
* Add no gate resistor here. The rc extraction already holds the poly of every M0 finger,
* lumped at the finger's middle, which is about three times the distributed value of
* benches/gate_resistance.spice.
Rlg LGB RFIN {two_pi*fc*lg/q_ind}
Ls RFSRC LSB {ls}
Rls LSB 0 {two_pi*fc*ls/q_ind}

xdut RFIN RFSRC RFOUT MODE VG REPL VDD 0 lna_top

* load RFOUT
Cload RFOUT 0 {cload}
