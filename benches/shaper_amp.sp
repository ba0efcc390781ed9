shaper_amp, both instances open loop into their real loads
.include $ROOT/spice/shaper.spice
.param vref1v={0.66+1.667*(vdd-1.2)} vref2v={(0.35+3*vref1v)/4} step=50m

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vddd}
vpre pre 0 0
vpreb preb 0 {vddd}
vg1 g1 0 {vref1v}
vg2 g2 0 {vref2v}

* first amplifier into the first network and the second network input
iref1 ibp1 0 5u
vin1 inp1 0 dc {vref1v} ac 1 pwl(0 {vref1v} 1u {vref1v} 1.01u {vref1v+step} 3u {vref1v+step} 3.01u {vref1v} 5u {vref1v} 5.01u {vref1v-step} 7u {vref1v-step} 7.01u {vref1v})
xamp1 vdd1 0 inp1 inn1 v1amp ibp1 pd pdb pre preb shaper_amp_first
vout1 v1amp v1 0
rdc1 v1 inn1 1meg
cdc1 inn1 0 1
xcda pz g1 cap_cmim w=115.5u l=115.5u
xcdb pz g1 cap_cmim w=115.5u l=115.5u
xnet1 pz v1 g1 0 shaper_net1
xnet2l v1 g2 g2 outl 0 shaper_net2
cloadl outl 0 2p

* second amplifier into its network, output filter and the next stage
iref2 ibp2 0 5u
vin2 inp2 0 dc {vref2v} ac 0 pwl(0 {vref2v} 1u {vref2v} 1.01u {vref2v+step} 3u {vref2v+step} 3.01u {vref2v} 5u {vref2v} 5.01u {vref2v-step} 7u {vref2v-step} 7.01u {vref2v})
xamp2 vdd2 0 inp2 inn2 o2amp ibp2 pd pdb pre preb shaper_amp_second
vout2 o2amp o2 0
rdc2 o2 inn2 1meg
cdc2 inn2 0 1
xnet2 g1 o2 g2 out 0 shaper_net2
cload out 0 2p

.control
set num_threads=1
op
let first_idd_ua = -i(vdd1)*1e6
let second_idd_ua = -i(vdd2)*1e6
echo "first_idd_ua = $&first_idd_ua"
echo "second_idd_ua = $&second_idd_ua"

* gain and unity-gain frequency, one amplifier driven at a time
ac dec 20 1 2g
let first_db = db(v(v1))
let first_ph = 180/pi*cph(v(v1))
meas ac first_a0_db find first_db at=100
meas ac first_unity_hz when first_db=0
meas ac first_unity_ph find first_ph when first_db=0
alter vin1 acmag=0
alter vin2 acmag=1
ac dec 20 1 2g
let second_db = db(v(o2))
let second_ph = 180/pi*cph(v(o2))
meas ac second_a0_db find second_db at=100
meas ac second_unity_hz when second_db=0
meas ac second_unity_ph find second_ph when second_db=0
let first_gbw_mhz = ac1.first_unity_hz/1e6
let second_gbw_mhz = second_unity_hz/1e6
echo "first_gbw_mhz = $&first_gbw_mhz"
echo "second_gbw_mhz = $&second_gbw_mhz"

* input noise density at 1 MHz, inside the shaper passband
noise v(v1) vin1 lin 2 1meg 1.001meg
setplot previous
let first_noise_nv = inoise_spectrum[0]*1e9
echo "first_noise_nv = $&first_noise_nv"
setplot const
noise v(o2) vin2 lin 2 1meg 1.001meg
setplot previous
let second_noise_nv = inoise_spectrum[0]*1e9
echo "second_noise_nv = $&second_noise_nv"

* class-ab action: peak output current on 50 mv input steps of either sign,
* open loop, against the quiescent current of the output branch
setplot const
op
let first_quiescent_ua = @n.xamp1.xamp.xout_p.nsg13_lv_pmos[ids]*1e6
let second_quiescent_ua = @n.xamp2.xamp.xout_p.nsg13_lv_pmos[ids]*1e6
set first_quiescent_ua = $&first_quiescent_ua
set second_quiescent_ua = $&second_quiescent_ua
tran 1n 9u
meas tran first_source max i(vout1) from=1u to=9u
meas tran first_sink min i(vout1) from=1u to=9u
meas tran second_source max i(vout2) from=1u to=9u
meas tran second_sink min i(vout2) from=1u to=9u
let first_source_ua = first_source*1e6
let first_sink_ua = -first_sink*1e6
let second_source_ua = second_source*1e6
let second_sink_ua = -second_sink*1e6
let first_source_ratio = first_source_ua/$first_quiescent_ua
let first_sink_ratio = first_sink_ua/$first_quiescent_ua
let second_source_ratio = second_source_ua/$second_quiescent_ua
let second_sink_ratio = second_sink_ua/$second_quiescent_ua
echo "first_quiescent_ua = $first_quiescent_ua"
echo "first_source_ua = $&first_source_ua"
echo "first_sink_ua = $&first_sink_ua"
echo "first_source_ratio = $&first_source_ratio"
echo "first_sink_ratio = $&first_sink_ratio"
echo "second_quiescent_ua = $second_quiescent_ua"
echo "second_source_ua = $&second_source_ua"
echo "second_sink_ua = $&second_sink_ua"
echo "second_source_ratio = $&second_source_ratio"
echo "second_sink_ratio = $&second_sink_ratio"
.endc
.end
