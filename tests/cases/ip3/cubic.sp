* two-tone reference of a cubic amplifier
.param a1 = 10
.param a3 = -100
.param pin_dbm = -35
.param rsource = 50
.param vtone = {sqrt(8*rsource*1e-3*pow(10, pin_dbm/10))}
.csparam f_low = 1.875g
.csparam f_high = 1.925g
.csparam rsource = {rsource}
vlow src mid dc 0 sin(0 {vtone} 1.875g)
vhigh mid 0 dc 0 sin(0 {vtone} 1.925g)
rsrc src pin {rsource}
rterm pin 0 {rsource}
bamp rfout 0 v = {a1}*v(pin) + {a3}*v(pin)*v(pin)*v(pin)
rload rfout 0 1k
.control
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
