* DECT noise figure of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode
.param fc = {f_dect}
.param vmode = {vdd}
.param vgate = {vg_dect}
.include "$ROOT/benches/lna_network.spice"

* drive the input network from the 50 ohm source
* Keep the source resistor noiseless, because benches/nf.tcl adds its noise at 290 K
* whatever the corner temperature.
Vsrc SRC 0 dc 0 ac 1
Rsrc SRC PIN 50 noisy=0

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* write the input-referred noise across the band for benches/nf.tcl
noise v(rfout) vsrc lin 41 1.88g 1.92g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
