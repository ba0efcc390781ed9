csa core: loop gain, charge gain and headroom into the shaper input
.include $ROOT/spice/shaper.spice
.param cdet=10p
.param qinj=100f

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* detector with leakage
cdet in 0 {cdet}
ileak in 0 dc 1n

* charge injection, electrons drawn out of in
vq qsrc 0 dc 0 pwl(0 0 2u 0 2.005u {-qinj/100f})
rq qsrc qser 50
cinj qser in 100f

* bias block with the 10 uA bench current
iref 0 ibias 10u
xbias vdda 0 ibias ibp ib_amp1 ib_amp2 vref1 vrep vbl vg_rst pd pdb pre preb bias

* controls: active, trim 10000
vpd pd 0 0
vpdb pdb 0 {vddd}
vpre pre 0 0
vpreb preb 0 {vddd}
vfrst frst 0 0
vfrstb frstb 0 {vddd}
vt4 trim4 0 {vddd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtb4 trimb4 0 0
vtb3 trimb3 0 {vddd}
vtb2 trimb2 0 {vddd}
vtb1 trimb1 0 {vddd}
vtb0 trimb0 0 {vddd}

xdut vdda 0 in out pz ibp vref1 vg_rst trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pdb pre preb frst frstb csa_core

* next stage, the shaper, into 2 pF
xshaper vdda 0 pz shout vref1 vrep vbl ib_amp1 ib_amp2 pd pdb pre preb shaper
cshout shout 0 2p

* loop probes, two current injections
iprobein 0 in dc 0 ac 1
iprobeout 0 out dc 0 ac 0

.control
set num_threads=1

* loop gain from the two injections, reset open
op
let in_v = v(in)
let rf = (v(out) - v(in))/1n/1e6
let vref1_off = (v(vref1) - v(in))*1e3
set in_v = $&in_v
set rf = $&rf
set vref1_off = $&vref1_off
ac dec 20 10 10g
let gain = v(out)/v(in)
alter iprobein acmag=0
alter iprobeout acmag=1
ac dec 20 10 10g
let loop = -ac1.gain*v(in)/v(out)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac crossing when loopmag=1 fall=1
meas ac crossphase find loopphase at=crossing
let pm = 180 + crossphase
let a0low = db(mag(ac1.gain[0]))
set pm = $&pm
set a0low = $&a0low

* open-loop gain with the output near the top of its swing
alter iprobein acmag=1
alter iprobeout acmag=0
alter ileak dc=30n
op
let outtop = v(out) - v(in)
set outtop = $&outtop
ac dec 20 10 100
let a0high = db(mag(v(out)[0]/v(in)[0]))
let a0 = $a0low
if a0high < a0
  let a0 = a0high
end
set a0 = $&a0
alter ileak dc=1n

* charge gain for 100 fC
tran 0.5n 4u
meas tran baseline avg v(out) from=1.5u to=1.99u
meas tran peak max v(out) from=2u to=4u
meas tran supply avg i(vdda) from=1u to=1.99u
let gainq = (peak - baseline)*1e3/100
let idd = -supply*1e6
set gainq = $&gainq
set idd = $&idd

* headroom for 200 fC
alterparam qinj=200f
reset
tran 0.5n 4u
meas tran top max v(out) from=2u to=4u
meas tran base2 avg v(out) from=1.5u to=1.99u
meas tran rail avg v(vdda) from=1u to=2u
let headroom = (rail - top)*1e3
let compression = 100*(1 - (top - base2)*1e3/200/$gainq)

echo "phase_margin_deg = $pm"
echo "charge_gain_mv_fc = $gainq"
echo "headroom_mv = $&headroom"
echo "compression_pct = $&compression"
echo "in_v = $in_v"
echo "a0_db = $a0"
echo "idd_ua = $idd"
echo "out_swing_top_v = $outtop"
echo "rf_mohm = $rf"
echo "vref1_offset_mv = $vref1_off"
.endc
.end
