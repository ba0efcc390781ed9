detector leakage junction, shot noise into a resistor
vleak anode 0 -1
dleak anode in dshot
.model dshot d(is=1n n=1 rs=0 cjo=0)
rload in 0 100meg
vin src 0 dc 0 ac 1
rsrc src in 1e15
.options sparse temp=27
.control
set num_threads=1
op
print i(vleak)
noise v(in) vin lin 3 1k 3k 1
setplot noise1
print onoise_spectrum
.endc
.end
