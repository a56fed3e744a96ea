* Bluetooth input 1 dB compression of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode, the tone and the part losses
.param fc = {f_bt}
.param vmode = 0
.param vgate = {vg_bt}
.param two_pi = 6.283185307179586
.param rsource = 50
.csparam ftone = {fc}
.csparam rsource = {rsource}

* drive the supplies and the gate
Vdd VDD 0 {vdd}
Vrepl VDD REPL 0
Vmode MODE 0 {vmode}
Vvg VG 0 {vgate}

* feed one tone from the 50 ohm source through the DC block and the inductors
Vtone SRC 0 dc 0 sin(0 10m {fc})
Rsrc SRC PIN {rsource}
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

* Step the available power, in 1 dB steps where compression is sought, and record 10 ns,
* a whole number of tone periods in both modes, after 20 ns of settling from the operating point.
* The source node is written too, because benches/linearity.tcl takes the input power from it.
echo "source_ohms = $&rsource" > p1db.txt
echo "tone_hz = $&ftone" >> p1db.txt
set wr_vecnames
set wr_singlescale
set appendwrite
foreach pin_dbm -40 -35 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0
  let amplitude = sqrt(8*rsource*1e-3*10^($pin_dbm/10))
  alter @vtone[sin] = [ 0 $&amplitude $&ftone ]
  tran 10p 30n 20n 5p
  linearize v(src) v(rfout)
  wrdata p1db.txt v(src) v(rfout)
end
.endc
.end
