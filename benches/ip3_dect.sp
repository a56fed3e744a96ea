* DECT two-tone IIP3 of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode, the tones and the part losses
.param fc = {f_dect}
.param vmode = {vdd}
.param vgate = {vg_dect}
.param two_pi = 6.283185307179586
.param spacing = 10meg
.param pin_dbm = -35
.param rsource = 50
.param vtone = {sqrt(8*rsource*1e-3*pow(10, pin_dbm/10))}
.csparam f_low = {fc-spacing/2}
.csparam f_high = {fc+spacing/2}
.csparam rsource = {rsource}

* drive the supplies and the gate
Vdd VDD 0 {vdd}
Vrepl VDD REPL 0
Vmode MODE 0 {vmode}
Vvg VG 0 {vgate}

* feed two tones from the 50 ohm source through the DC block and the inductors
Vlow SRC MID dc 0 sin(0 {vtone} {fc-spacing/2})
Vhigh MID 0 dc 0 sin(0 {vtone} {fc+spacing/2})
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

* Record one full 5 MHz period, on whose bins both tones and both IM3 products fall,
* after 20 ns of settling. Cap the step at half the 10 ps grid so that linearize interpolates cleanly.
* The source node is written too, because benches/linearity.tcl takes the input power from it.
echo "source_ohms = $&rsource" > ip3.txt
echo "tone_hz = $&f_low $&f_high" >> ip3.txt
set wr_vecnames
set wr_singlescale
set appendwrite
tran 10p 220n 20n 5p
linearize v(src) v(rfout)
wrdata ip3.txt v(src) v(rfout)
.endc
.end
