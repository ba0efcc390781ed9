shaper_amp first instance, open loop into the first biquad network and the second stage input
.param vref={0.66+1.667*(vdd-1.2)}

vdda vdda 0 {vdd}
iref ibp 0 10u
vpd pd 0 0
vpdb pdb 0 {vddd}
vpre pre 0 0
vpreb preb 0 {vddd}
vin inp 0 dc {vref} ac 1
xamp vdda 0 inp inn out ibp pd pdb pre preb shaper_amp

* dc loop, open above a few nHz
rdc out inn 1meg
cdc inn 0 1

* first biquad network, its virtual ground held at vref
vvg vg 0 {vref}
xr2 out a 0 rppd w=1u l=100.7u b=0
xr3 a vg 0 rppd w=1u l=29.35u b=0
xrd a pz 0 rppd w=1u l=50.35u b=0
xcd pz vg cap_cmim w=115.5u l=115.5u
xc1a a 0 cap_cmim w=66.2u l=66.2u
xc1b a 0 cap_cmim w=66.2u l=66.2u
xc2 out vg cap_cmim w=44.3u l=44.3u
xload1a out 0 cap_cmim w=80u l=80u
xload1b out 0 cap_cmim w=80u l=80u

* second stage input
xr4 out a2 0 rppd w=0.5u l=57.8u b=0
xr5 a2 vg 0 rppd w=0.5u l=135.5u b=0
xr6 a2 vg 0 rppd w=0.5u l=130.2u b=0
xc3 a2 0 cap_cmim w=57.7u l=57.7u
cw out 0 30f

.control
set num_threads=1
op
let idd_ua = -i(vdda)*1e6
echo "idd_ua = $&idd_ua"

ac dec 20 1 1g
let gain_db = db(v(out))
meas ac a0_db find gain_db at=100
meas ac unity_hz when gain_db=0
let gbw_mhz = unity_hz/1e6
echo "gbw_mhz = $&gbw_mhz"

* input noise density at 1 MHz, inside the shaper passband
noise v(out) vin lin 2 1meg 1.001meg
setplot noise1
let noise_nv = inoise_spectrum[0]*1e9
echo "noise_nv = $&noise_nv"
.endc
.end
