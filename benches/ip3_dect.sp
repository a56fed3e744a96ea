* DECT two-tone IIP3 of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode and the tones
.param fc = {f_dect}
.param vmode = {vdd}
.param vgate = {vg_dect}
.param spacing = 50meg
.param pin_dbm = -35
.param rsource = 50
.param vtone = {sqrt(8*rsource*1e-3*pow(10, pin_dbm/10))}
.csparam f_low = {fc-spacing/2}
.csparam f_high = {fc+spacing/2}
.csparam rsource = {rsource}
.include "$ROOT/benches/lna_network.spice"

* Solve with KLU, which is several times faster on the 18,000 resistors of the rc netlist.
* The noise benches keep the default solver, because ngspice 45 refuses .noise under KLU.
.options klu

* drive the input network with two tones from the 50 ohm source
Vlow SRC MID dc 0 sin(0 {vtone} {fc-spacing/2})
Vhigh MID 0 dc 0 sin(0 {vtone} {fc+spacing/2})
Rsrc SRC PIN {rsource}

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* Record one full 25 MHz period, on whose bins both tones and both IM3 products fall,
* after 10 ns of settling. Cap the step at half the 10 ps grid so that linearize interpolates cleanly.
* The source node is written too, because benches/linearity.tcl takes the input power from it.
echo "source_ohms = $&rsource" > ip3.txt
echo "tone_hz = $&f_low $&f_high" >> ip3.txt
set wr_vecnames
set wr_singlescale
set appendwrite
tran 10p 50n 10n 5p
linearize v(src) v(rfout)
wrdata ip3.txt v(src) v(rfout)
.endc
.end
