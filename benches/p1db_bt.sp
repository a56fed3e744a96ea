* Bluetooth input 1 dB compression of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode and the tone
.param fc = {f_bt}
.param vmode = 0
.param vgate = {vg_bt}
.param rsource = 50
.csparam ftone = {fc}
.csparam rsource = {rsource}
.include "$ROOT/benches/lna_network.spice"

* drive the input network with one tone from the 50 ohm source
Vtone SRC 0 dc 0 sin(0 10m {fc})
Rsrc SRC PIN {rsource}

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
