* matched 3 dB pad for the noise figure check
.param tcase = 27
.temp {tcase}
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
r1 in 0 292.4
r2 in out 17.61
r3 out 0 292.4
rload out 0 50 noisy=0
.control
noise v(out) vsrc lin 5 1e9 3e9
setplot noise1
wrdata pad_noise.txt inoise_spectrum
.endc
.end
