* Bluetooth input 1 dB compression of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode and the tone
.param fc = {f_bt}
.param vmode = 0
.param vgate = {vg_bt}
.param rsource = 50
.csparam ftone = {fc}
.csparam tgrid = {1/(64*fc)}
.csparam tstop = {5n + 4/fc}
.csparam rsource = {rsource}
.include "$ROOT/benches/lna_network.spice"

* Solve with KLU, which is several times faster on the 18,000 resistors of the rc netlist.
* The noise benches keep the default solver, because ngspice 45 refuses .noise under KLU.
.options klu

* drive the input network with one tone from the 50 ohm source
Vtone SRC 0 dc 0 sin(0 10m {fc})
Rsrc SRC PIN {rsource}

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* Each step records four tone periods on a grid of 64 points a period, after 5 ns in which
* the gain settles within 0.01 dB. The grid need not meet the 10 ps steps, because linearize
* attenuates the source and the output tone alike.
* The source node is written too, because benches/linearity.tcl takes the input power from it.
echo "source_ohms = $&rsource" > p1db.txt
echo "tone_hz = $&ftone" >> p1db.txt
set wr_vecnames
set wr_singlescale
set appendwrite
set first = 1
foreach pin_dbm -40 -30 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let amplitude = sqrt(8*rsource*1e-3*10^($pin_dbm/10))
  alter @vtone[sin] = [ 0 $&amplitude $&ftone ]
  tran $&tgrid $&tstop 5n 10p
  linearize v(src) v(rfout)
  wrdata p1db.txt v(src) v(rfout)

  * estimate the gain on the tone, leaving out the sample that closes the record
  let last = length(time) - 2
  let phase = 2*pi*ftone*(time[0,last] - time[0])
  let source = v(src)[0,last]
  let output = v(rfout)[0,last] - mean(v(rfout)[0,last])
  let gain = 10*log10((mean(output*cos(phase))^2 + mean(output*sin(phase))^2)/(mean(source*cos(phase))^2 + mean(source*sin(phase))^2))
  echo "step $pin_dbm dBm: gain $&gain dB"

  * Stop 1.1 dB into compression. The margin over 1 dB keeps this estimate from
  * stopping short of the step where benches/linearity.tcl finds the crossing.
  if $first
    set gain_first = "$&gain"
    set first = 0
  end
  if gain < $gain_first - 1.1
    break
  end
end
.endc
.end
