shaper, both biquads with their amplifiers, csa-like drive
.include $ROOT/spice/shaper.spice
.param vref1v={0.66+1.667*(vdd-1.2)} vblv=0.35 step=0.1
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references through a few kohm
vref1 vr1 0 {vref1v}
rref1 vr1 vref1 3k
vbl vb 0 {vblv}
rbl vb vbl 3k
iamp1 ib1 0 5u
iamp2 ib2 0 5u

* control pins, precharge released at 2 us
vpd pdsrc 0 0
rpd pdsrc pd 1k
vpdb pdbsrc 0 {vddd}
rpdb pdbsrc pdb 1k
vpre presrc 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rpre presrc pre 1k
vpreb prebsrc 0 pwl(0 0 2u 0 2.002u {vddd})
rpreb prebsrc preb 1k

* csa-like source: step at 5 us decaying with a replica of rpz and cd
vstep st 0 pwl(0 0 5u 0 5.01u {step})
xcg1 st g1 cap_cmim w=115.5u l=115.5u
xcg2 g1 vr1 0 rppd w=0.5u l=1958u b=0
ebuf csa_int vr1 g1 vr1 1
rsrc csa_int csa 100
cwire csa 0 50f

* 40 pf of 1 pf units and 0.5 mohm rppd to pz, as in csa_core
xcd1 csa pz cap_cmim w=25.82u l=25.82u
xcd2 csa pz cap_cmim w=25.82u l=25.82u
xcd3 csa pz cap_cmim w=25.82u l=25.82u
xcd4 csa pz cap_cmim w=25.82u l=25.82u
xcd5 csa pz cap_cmim w=25.82u l=25.82u
xcd6 csa pz cap_cmim w=25.82u l=25.82u
xcd7 csa pz cap_cmim w=25.82u l=25.82u
xcd8 csa pz cap_cmim w=25.82u l=25.82u
xcd9 csa pz cap_cmim w=25.82u l=25.82u
xcd10 csa pz cap_cmim w=25.82u l=25.82u
xcd11 csa pz cap_cmim w=25.82u l=25.82u
xcd12 csa pz cap_cmim w=25.82u l=25.82u
xcd13 csa pz cap_cmim w=25.82u l=25.82u
xcd14 csa pz cap_cmim w=25.82u l=25.82u
xcd15 csa pz cap_cmim w=25.82u l=25.82u
xcd16 csa pz cap_cmim w=25.82u l=25.82u
xcd17 csa pz cap_cmim w=25.82u l=25.82u
xcd18 csa pz cap_cmim w=25.82u l=25.82u
xcd19 csa pz cap_cmim w=25.82u l=25.82u
xcd20 csa pz cap_cmim w=25.82u l=25.82u
xcd21 csa pz cap_cmim w=25.82u l=25.82u
xcd22 csa pz cap_cmim w=25.82u l=25.82u
xcd23 csa pz cap_cmim w=25.82u l=25.82u
xcd24 csa pz cap_cmim w=25.82u l=25.82u
xcd25 csa pz cap_cmim w=25.82u l=25.82u
xcd26 csa pz cap_cmim w=25.82u l=25.82u
xcd27 csa pz cap_cmim w=25.82u l=25.82u
xcd28 csa pz cap_cmim w=25.82u l=25.82u
xcd29 csa pz cap_cmim w=25.82u l=25.82u
xcd30 csa pz cap_cmim w=25.82u l=25.82u
xcd31 csa pz cap_cmim w=25.82u l=25.82u
xcd32 csa pz cap_cmim w=25.82u l=25.82u
xcd33 csa pz cap_cmim w=25.82u l=25.82u
xcd34 csa pz cap_cmim w=25.82u l=25.82u
xcd35 csa pz cap_cmim w=25.82u l=25.82u
xcd36 csa pz cap_cmim w=25.82u l=25.82u
xcd37 csa pz cap_cmim w=25.82u l=25.82u
xcd38 csa pz cap_cmim w=25.82u l=25.82u
xcd39 csa pz cap_cmim w=25.82u l=25.82u
xcd40 csa pz cap_cmim w=25.82u l=25.82u
xrpza csa pz 0 rppd w=0.5u l=1958u b=0
xrpzb csa pz 0 rppd w=0.5u l=1958u b=0

xdut vdda 0 pz out vref1 vref1 vbl ib1 ib2 pd pdb pre preb pre preb shaper
cload out 0 2p

* Loop probes: the same biquad cells with the amplifier output opened to the
* network by a voltage and a current injection. The first loop sees the real
* second biquad as its load, the second loop its real output filter.
vprel prel 0 0
vprebl prebl 0 {vddd}
ibias_loop1 pb1 0 5u
ibias_loop2 pb2 0 5u
ibias_loop3 pb3 0 5u
vg1 g1ac 0 {vref1v}
vg2 g2ac 0 {(vblv+3*vref1v)/4}

xlcda lpz g1ac cap_cmim w=115.5u l=115.5u
xlcdb lpz g1ac cap_cmim w=115.5u l=115.5u
xloop1 vdda 0 lpz ln1 lo1 g1ac pb1 0 vddd prel prebl shaper_biquad1
vloop1 lo1 ln1 dc 0 ac 0
iloop1 0 ln1 dc 0 ac 0
xload2 vdda 0 ln1 lo3 lo3 lout3 g2ac pb3 0 vddd prel prebl shaper_biquad2
clout3 lout3 0 2p

xloop2 vdda 0 g1ac ln2 lo2 lout2 g2ac pb2 0 vddd prel prebl shaper_biquad2
vloop2 lo2 ln2 dc 0 ac 0
iloop2 0 ln2 dc 0 ac 0
clout2 lout2 0 2p

.control
set num_threads=1
option interp

* loop gain by voltage and current injection, combined after Tian
alter @vloop1[acmag] = 1
alter @vloop2[acmag] = 1
ac dec 40 10k 2g
let tv1 = -v(lo1)/v(ln1)
let tv2 = -v(lo2)/v(ln2)
alter @vloop1[acmag] = 0
alter @vloop2[acmag] = 0
alter @iloop1[acmag] = 1
alter @iloop2[acmag] = 1
ac dec 40 10k 2g
let ti1 = -i(vloop1)/(i(vloop1)+1)
let ti2 = -i(vloop2)/(i(vloop2)+1)
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t1_db = db(t1)
let t2_db = db(t2)
let t1_ph = 180*cph(t1)/pi
let t2_ph = 180*cph(t2)/pi
meas ac loop1_hz when t1_db=0
meas ac loop2_hz when t2_db=0
meas ac loop1_ph find t1_ph when t1_db=0
meas ac loop2_ph find t2_ph when t2_db=0
let first_phase_margin_deg = 180+loop1_ph
let second_phase_margin_deg = 180+loop2_ph
echo "first_phase_margin_deg = $&first_phase_margin_deg"
echo "second_phase_margin_deg = $&second_phase_margin_deg"
alter @iloop1[acmag] = 0
alter @iloop2[acmag] = 0

* 100 mv csa step at 5 us, precharge released at 2 us
tran 2n 40u
meas tran base find v(out) at=4.9u
meas tran pk max v(out) from=5u to=15u
let slope = deriv(v(out))
meas tran tpk when slope=0 cross=1 from=5.1u to=15u
meas tran tlo min v(out) from=8u to=40u
meas tran thi max v(out) from=8u to=40u
let gain = (pk-base)/0.1
let peaking_ns = (tpk-5.005u)*1e9
let undershoot_pct = 100*max(abs(tlo-base), abs(thi-base))/(pk-base)
let baseline_mv = base*1e3
echo "gain = $&gain"
echo "peaking_ns = $&peaking_ns"
echo "undershoot_pct = $&undershoot_pct"
echo "baseline_mv = $&baseline_mv"
.endc
.end
