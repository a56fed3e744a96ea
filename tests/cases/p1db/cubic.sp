* compression reference of a cubic amplifier
.param a1 = 10
.param a3 = -100
.param rsource = 50
.csparam ftone = 1.9g
.csparam rsource = {rsource}
vtone src 0 dc 0 sin(0 10m 1.9g)
rsrc src pin {rsource}
rterm pin 0 {rsource}
bamp rfout 0 v = {a1}*v(pin) + {a3}*v(pin)*v(pin)*v(pin)
rload rfout 0 1k
.control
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
