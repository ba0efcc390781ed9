csa core: loop gain, charge gain and headroom into the shaper input
.include $ROOT/spice/shaper.spice
.param cdet=10p
.param qinj=100f

* supplies, the core on its own ammeter
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcore vdda vdda_core 0

* detector with leakage
cdet in 0 {cdet}
ileak in 0 dc 1n

* charge injection, electrons drawn out of in
vq qsrc 0 dc 0 pwl(0 0 2u 0 2.005u {-qinj/100f})
rq qsrc qser 50
cinj qser in 100f

* bias block with the 10 uA bench current
iref 0 ibias 10u
xbias vdda 0 ibias ibp ibs ib_amp1 ib_amp2 vref1 vrep vrep_out vbl vg_rst vg_pz pd pdb pre preb bias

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

xdut vdda_core 0 in out pz ibp ibs vrep vg_rst vg_pz trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pdb pre preb frst frstb csa_core

* next stage, the shaper, into 2 pF
xshaper vdda 0 pz shout vref1 vrep_out vbl ib_amp1 ib_amp2 pd pdb pre preb pre preb shaper
cshout shout 0 2p

* unit like Cf, read at 100 kHz for the charge gain error at this corner
xcf_ref cf_ref 0 cap_cmim w=25.8u l=25.8u
rcf_ref cf_ref 0 1g
icf_ref 0 cf_ref dc 0 ac 1

* loop probes, two current injections
iprobein 0 in dc 0 ac 1
iprobeout 0 out dc 0 ac 0

.control
set num_threads=1

* loop gain from the two injections, reset open
op
let in_v = v(in)
let out_base = v(out)
let vref1_off = (v(vref1) - v(out))*1e3
set in_v = $&in_v
set vref1_off = $&vref1_off
set out_base = $&out_base
let drop_base = v(xdut.out_s) - v(in)
set drop_base = $&drop_base
let shift = (v(xdut.out_s) - v(out))*1e3
let shift_replica = (v(vrep) - v(vrep_out))*1e3
set shift_replica = $&shift_replica
let vsg_rf = (v(xdut.out_s) - v(vg_rst))*1e3
let vsg_copy = (v(out) - v(vg_pz))*1e3
let vsg_in = (v(vdda) - v(in))*1e3
set shift = $&shift
set vsg_rf = $&vsg_rf
set vsg_copy = $&vsg_copy
set vsg_in = $&vsg_in

* Rf from a 1 nA step of the leakage, because the gate current of the input
* device also flows through Rf and shifts the static drop
alter ileak dc=2n
op
let rf = (v(xdut.out_s) - v(in) - $drop_base)/1n/1e6
set rf = $&rf
alter ileak dc=1n
ac dec 20 10 10g
let gain = v(out)/v(in)
set gain_plot = $curplot
let cf_omega = imag(1/v(cf_ref))
meas ac cf_admittance find cf_omega at=100k
let cf_pf = cf_admittance/(2*pi*100k)*1e12
set cf_pf = $&cf_pf
alter iprobein acmag=0
alter iprobeout acmag=1
ac dec 20 10 10g
let loop = -{$gain_plot}.gain*v(in)/v(out)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac crossing when loopmag=1 fall=1
meas ac crossphase find loopphase at=crossing
let pm = 180 + crossphase
let a0_base = db(mag({$gain_plot}.gain[0]))
set pm = $&pm
set a0_base = $&a0_base

* charge gain for 100 fC
tran 1n 4u 0 5n
meas tran baseline avg v(out) from=1.5u to=1.99u
meas tran peak max v(out) from=2u to=4u
meas tran supply avg i(vdda) from=1u to=1.99u
meas tran core avg i(vcore) from=1u to=1.99u
let gainq = (peak - baseline)*1e3/100
let gain_error = 100*(gainq*$cf_pf - 1)
let idd = -supply*1e6
let idd_core = core*1e6
set gainq = $&gainq
set gain_error = $&gain_error
set idd = $&idd
set idd_core = $&idd_core

* headroom for 200 fC
alterparam qinj=200f
reset
tran 1n 4u 0 5n
meas tran top max v(out) from=2u to=4u
meas tran top_s max v(xdut.out_s) from=2u to=4u
meas tran base2 avg v(out) from=1.5u to=1.99u
meas tran rail avg v(vdda) from=1u to=2u
let headroom = (rail - top)*1e3
let headroom_s = (rail - top_s)*1e3
set headroom_s = $&headroom_s
let compression = 100*(1 - (top - base2)*1e3/200/$gainq)
set headroom = $&headroom
set compression = $&compression

* The open-loop gain is read again with the output held at the top of the 200 fC
* pulse. Rf changes with the output level and across corners, so the leakage
* that holds the output there is found by secant steps from the baseline.
set out_top = $&top
alter iprobein acmag=1
alter iprobeout acmag=0
let leak = 1n + ($out_top - $out_base)/($rf*1e6)
set leak_last = 1n
set level_last = $out_base
set leak = $&leak
repeat 3
  alter ileak dc=$leak
  op
  let next = $leak + ($out_top - v(out))*($leak - $leak_last)/(v(out) - $level_last)
  set leak_last = $leak
  set level_last = $&v(out)
  set leak = $&next
end
alter ileak dc=$leak
op
set out_held = $&v(out)
ac dec 10 10 100
let a0_top = db(mag(v(out)[0]/v(in)[0]))
set a0_top = $&a0_top
let a0 = a0_top
if $a0_base < a0_top
  let a0 = $a0_base
end
set a0 = $&a0
alter ileak dc=1n

echo "phase_margin_deg = $pm"
echo "charge_gain_mv_fc = $gainq"
echo "headroom_mv = $headroom"
echo "return_headroom_mv = $headroom_s"
echo "shift_mv = $shift"
echo "shift_replica_mv = $shift_replica"
echo "vsg_rf_mv = $vsg_rf"
echo "vsg_copy_mv = $vsg_copy"
echo "vsg_in_mv = $vsg_in"
echo "compression_pct = $compression"
echo "gain_error_pct = $gain_error"
echo "cf_pf = $cf_pf"
echo "in_v = $in_v"
echo "a0_db = $a0"
echo "idd_ua = $idd"
echo "idd_core_ua = $idd_core"
echo "a0_base_db = $a0_base"
echo "a0_top_db = $a0_top"
echo "a0_top_out_v = $out_held"
echo "rf_mohm = $rf"
echo "vref1_offset_mv = $vref1_off"
.endc
.end
