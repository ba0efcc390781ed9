.subckt shaper vdda vssa pz out vref1 vrep_out vbl ib_amp1 ib_amp2 pd pdb pre preb clear clearb

xbiquad1   vdda vssa pz v1 v1 vref1 ib_amp1 pd pdb pre preb shaper_biquad1

* vref2 dc divider from the replica at the output level, ratio K2/(1+K2)
xdiv_top   vrep_out vdiv vssa rppd w=0.5u l=388.2u b=0
xdiv_bot1  vdiv vdiv_m1 vssa rppd w=0.5u l=388.2u b=0
xdiv_bot2  vdiv_m1 vdiv_m2 vssa rppd w=0.5u l=388.2u b=0
xdiv_bot3  vdiv_m2 vbl vssa rppd w=0.5u l=388.2u b=0

* The capacitive divider on vref2c, from vref1 to vbl with the ratio K2/(1+K2),
* follows both, so the vref1 filter noise cancels at out. The dc path only
* corrects leakage. While clear is asserted, power-down included, each capacitor
* is shorted across its own plates and the two are parted, so the divider holds
* no charge when they are joined, however short the power-down. The join must
* come while vref1 is still held through its filter bypass, because it pulls
* vref1 and vbl by up to 0.2 V.
xref2_r    vdiv vdda vref2c vssa sg13_lv_nmos w=0.15u l=15u     ; about 1 Mohm, keeps the amp2 gate current offset near 0.3 mV
xref2_top1 vref1 vref2c cap_cmim w=100u l=100u
xref2_top2 vref1 vref2c cap_cmim w=100u l=100u
xref2_top3 vref1 vref2c cap_cmim w=100u l=100u
xref2_bot  vref2b vbl cap_cmim w=100u l=100u
xref2_clr_tn vref2c clear vref1 vssa sg13_lv_nmos w=4u l=0.13u ng=2   ; clears 45 pF well inside 2 us at ss_cold, near 0.5 V
xref2_clr_tp vref2c clearb vref1 vdda sg13_lv_pmos w=8u l=0.13u ng=2
xref2_clr_bn vref2b clear vbl vssa sg13_lv_nmos w=1u l=0.13u
xref2_clr_bp vref2b clearb vbl vdda sg13_lv_pmos w=2u l=0.13u
xref2_tie_n vref2c clearb vref2b vssa sg13_lv_nmos w=16u l=0.13u ng=4   ; in the vref2 path, so as low as the join
xref2_tie_p vref2c clear vref2b vdda sg13_lv_pmos w=32u l=0.13u ng=8

* The amp2 input is held on vdiv while precharge is asserted and only then joined
* to the divider. Its gate charge changes by about 0.2 pC as the amplifier turns
* on, which would otherwise stay on the divider as a 3 mV error.
xref2_byp_n vdiv pre vref2 vssa sg13_lv_nmos w=0.5u l=0.13u
xref2_byp_p vdiv preb vref2 vdda sg13_lv_pmos w=0.5u l=0.13u
xref2_join_n vref2c preb vref2 vssa sg13_lv_nmos w=16u l=0.13u ng=4   ; about 200 ohm, small beside the amp2 noise
xref2_join_p vref2c pre vref2 vdda sg13_lv_pmos w=32u l=0.13u ng=8

xbiquad2   vdda vssa v1 o2 o2 out vref2 ib_amp2 pd pdb pre preb shaper_biquad2

* The networks of both biquads form one resistive island with pz and out,
* which floats in power-down once the amplifiers and the reset copies are off.
xpd_pz     pz pd vssa vssa sg13_lv_nmos w=0.3u l=0.5u

* estimated wire loads
cw_v1      v1 vssa 30f
cw_vref2   vref2c vssa 20f
.ends

* Each biquad brings its amplifier output out on drive, which the shaper ties to
* the network node. The shaper bench opens that link for its loop probes, and
* the amplifier bench drives the networks alone.

.subckt shaper_biquad1 vdda vssa pz v1 drive vref1 ib pd pdb pre preb
xamp1      vdda vssa vref1 b1 drive ib pd pdb pre preb shaper_amp_first
xnet1      pz v1 b1 vssa shaper_net1
.ends

.subckt shaper_biquad2 vdda vssa v1 o2 drive out vref2 ib pd pdb pre preb
xamp2      vdda vssa vref2 b2 drive ib pd pdb pre preb shaper_amp_second
xnet2      v1 o2 b2 out vssa shaper_net2
.ends

* amplifier sizes, shared with the amplifier bench
.subckt shaper_amp_first vdda vssa inp inn out ibp pd pdb pre preb
* short mirror nmos, so that the output keeps its gain at the bottom of a 200 fc pulse on 1.08 v
xamp       vdda vssa inp inn out ibp pd pdb pre preb shaper_amp
+ ntail=22 nbleed=9 lbleed=2u wp=800u lp=0.5u ngp=80 wd=4u ld=0.5u b=6 wo=24u lo=1u
.ends

.subckt shaper_amp_second vdda vssa inp inn out ibp pd pdb pre preb
* wide short output pmos, so that the output keeps its gain near vdda at the top of a 200 fc pulse
xamp       vdda vssa inp inn out ibp pd pdb pre preb shaper_amp
+ ntail=18 nbleed=7 lbleed=3u wp=400u lp=1u ngp=40 wd=6u ld=1u b=4 wo=48u lo=0.5u wbat=20u
.ends

.subckt shaper_net1 pz v1 b1 vssa
* rd, r2 and r3 add their noise to the CSA output one to one, so this network
* runs at a low impedance level. Cd in csa_core scales with it.
xrd        pz a1 vssa rppd w=2u l=23.05u b=0     ; rd x Cd sets the CR pole
xr2        a1 v1 vssa rppd w=2u l=107.26u b=0    ; r2/rd sets the gain
xr3        a1 b1 vssa rppd w=4u l=3.90u b=0      ; sets f0 and q with r2, c1 and c2
xc1a       a1 vssa cap_cmim w=37.33u l=37.33u    ; equal units, so c1 and c2 scale exactly
xc1b       a1 vssa cap_cmim w=37.33u l=37.33u
xc2a       v1 b1 cap_cmim w=39.73u l=39.73u
xc2b       v1 b1 cap_cmim w=39.73u l=39.73u
xload1a    v1 vssa cap_cmim w=60u l=60u          ; dominant pole, small enough for the amplifier bandwidth with c2 on v1
xload1b    v1 vssa cap_cmim w=60u l=60u
xcb1a      b1 vssa cap_cmim w=74u l=74u          ; lowers the loop gain at crossover, sized for fast devices at -20 C
xcb1b      b1 vssa cap_cmim w=74u l=74u
.ends

.subckt shaper_net2 v1 o2 b2 out vssa
xr4        v1 a2 vssa rppd w=2u l=28.27u b=0
xr5a       a2 a2_m1 vssa rppd w=2u l=29.97u b=0
xr5b       a2_m1 a2_m2 vssa rppd w=2u l=29.97u b=0
xr5c       a2_m2 o2 vssa rppd w=2u l=29.97u b=0
xr6        a2 b2 vssa rppd w=2u l=30.86u b=0
xc3a       a2 vssa cap_cmim w=100.55u l=100.55u
xc3b       a2 vssa cap_cmim w=100.55u l=100.55u
xc3c       a2 vssa cap_cmim w=100.55u l=100.55u
xc3d       a2 vssa cap_cmim w=100.55u l=100.55u
xc4a       o2 b2 cap_cmim w=60.77u l=60.77u
xc4b       o2 b2 cap_cmim w=60.77u l=60.77u
xload2     o2 vssa cap_cmim w=95u l=95u         ; keeps the load capacitive where the output filter turns resistive, sized for fast devices at -20 c
cw_o2      o2 vssa 20f

* output filter, keeps the amp2 noise above the pulse band off out
xpost_r    o2 out vssa rppd w=2u l=7.76u b=0
xpost_c1   out vssa cap_cmim w=97.2u l=97.2u
xpost_c2   out vssa cap_cmim w=97.2u l=97.2u
.ends
