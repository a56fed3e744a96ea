* compression reference of a cubic amplifier
.param a1 = 10
.param a3 = -100
.param rsource = 50
.param fc = 1.9g
.csparam ftone = {fc}
.csparam tgrid = {1/(64*fc)}
.csparam tstop = {5n + 4/fc}
.csparam rsource = {rsource}
vtone src 0 dc 0 sin(0 10m {fc})
rsrc src pin {rsource}
rterm pin 0 {rsource}
bamp rfout 0 v = {a1}*v(pin) + {a3}*v(pin)*v(pin)*v(pin) + 1.2
rload rfout 0 1k
.control
* sweep as benches/p1db_dect.sp does, the output offset standing for the LNA's DC level
echo "source_ohms = $&rsource" > p1db.txt
echo "tone_hz = $&ftone" >> p1db.txt
set wr_vecnames
set wr_singlescale
set appendwrite
set first = 1
foreach pin_dbm -40 -30 -25 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0
  let amplitude = sqrt(8*rsource*1e-3*10^($pin_dbm/10))
  alter @vtone[sin] = [ 0 $&amplitude $&ftone ]
  tran $&tgrid $&tstop 5n 5p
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
