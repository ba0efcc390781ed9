rc low-pass output noise for the kt/c test of tools/noise.py
* generator of rc_noise.txt, which is committed beside it: cd tests/cases && ngspice -b rc_noise.sp

vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
noise v(out) vin dec 10 1k 100g
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
.end
