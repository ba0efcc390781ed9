.subckt bias vdda vssa ibias ib_csa ib_shift ib_amp1 ib_amp2 vref1 vrep vrep_out vbl vg_rst vg_pz pd pdb pre preb

* reference diode, bench current keeps flowing in power-down
xref     ibias ibias vssa vssa sg13_lv_nmos w=4u l=2u      ; long for mirror matching, vgs about 0.5 v

* sinks to the blocks, 10 ua to the csa and its shift, 5 ua to each amplifier
xsink_csa  sc  ibias vssa vssa sg13_lv_nmos w=4u l=2u
xcut_csa   ib_csa pdb sc vssa sg13_lv_nmos w=2u l=0.13u    ; power-down cut
xsink_sh   ssh ibias vssa vssa sg13_lv_nmos w=4u l=2u      ; 10 ua for the csa level shift, a copy of the replica sink
xcut_sh    ib_shift pdb ssh vssa sg13_lv_nmos w=2u l=0.13u
xsink_amp1 sa1 ibias vssa vssa sg13_lv_nmos w=2u l=2u
xcut_amp1  ib_amp1 pdb sa1 vssa sg13_lv_nmos w=2u l=0.13u
xsink_amp2 sa2 ibias vssa vssa sg13_lv_nmos w=2u l=2u
xcut_amp2  ib_amp2 pdb sa2 vssa sg13_lv_nmos w=2u l=0.13u

* replica of the csa input device at the in level, shifted down to the output level
* The replica current runs through two rs units in parallel, so vrep_out sits the
* csa's S below vrep, with S set by matched rppd and mirrors of the bench current.
xrep_cut  srep pd vdda vdda sg13_lv_pmos w=20u l=0.13u     ; under 1 mv drop at 10 ua
xrep      vrep vrep srep vdda sg13_lv_pmos w=10u l=0.45u    ; one finger of the csa input device, 1/80 of its current
xshift_a  vrep vrep_out vssa rppd w=1u l=63u b=0            ; rs units of the csa shifter
xshift_b  vrep vrep_out vssa rppd w=1u l=63u b=0
xsink_rep drep ibias vssa vssa sg13_lv_nmos w=4u l=2u
xcut_rep  vrep_out pdb drep vssa sg13_lv_nmos w=2u l=0.13u

* vref1 filter, bypassed during precharge
xfilt     vrep_out vdda vref1 vssa sg13_lv_nmos w=0.15u l=10u   ; about 0.7 Mohm, corner well above the vref2 dc path
xbyp_n    vrep_out pre vref1 vssa sg13_lv_nmos w=4u l=0.13u ng=2 ; vref1 must reach vrep before release, also after the vref2 divider joins at ss_cold
xbyp_p    vrep_out preb vref1 vdda sg13_lv_pmos w=8u l=0.13u ng=2
xcfilt1   vref1 vdda cap_cmim w=40u l=40u                   ; 2.4 pf, referred to vdda as the csa input is
xcfilt2   vref1 vdda cap_cmim w=40u l=40u
* the clamp sits on vrep, because its leakage at 85 c across the filter would offset vref1
xclamp    vrep pd vssa vssa sg13_lv_nmos w=0.5u l=0.5u      ; holds vref1 and in near vssa in power-down

* baseline reference
* vbl reaches out at unity gain through the vref2 divider, so it is taken from a
* resistive divider on vdda, which adds no flicker noise, and held by a capacitor.
xcut_bl   sbl pd vdda vdda sg13_lv_pmos w=2u l=0.13u
xrbl_top  sbl vbl vssa rppd w=1u l=330u b=0                  ; 85 kohm
xrbl      vbl vssa vssa rppd w=1u l=134u b=0                 ; 35 kohm, 0.35 v at 1.2 v
xcbl1     vbl vssa cap_cmim w=81.65u l=81.65u
xcbl2     vbl vssa cap_cmim w=81.65u l=81.65u
xcbl3     vbl vssa cap_cmim w=81.65u l=81.65u
xcbl4     vbl vssa cap_cmim w=81.65u l=81.65u

* reset gate bias
* vg_rst sits one replica VSG below vrep, which follows in, so the overdrive of Rf
* is set by the replica current rather than by the supply. vg_pz does the same for
* the Rpz copies from vrep_out, with a sink of its own, so that the filter on
* vref1 carries none of its current.
xsink_rg  drg ibias vssa vssa sg13_lv_nmos w=0.3u l=10u    ; about 190 na at typical
xcut_rg   vg_rst pdb drg vssa sg13_lv_nmos w=0.3u l=0.13u
xrg       vg_rst vg_rst vrep vrep sg13_lv_pmos w=9u l=5u ng=60 ; sixty rf sections side by side, rf near 22 mohm
xcrg1     vg_rst vssa cap_cmim w=36.5u l=36.5u              ; 2 pf, holds vg_rst while in moves the sections' gates
xcrg2     vg_rst vssa cap_cmim w=36.5u l=36.5u
xrst      vg_rst pd vssa vssa sg13_lv_nmos w=1u l=0.13u    ; vg_rst at vssa in power-down

xsink_pz  dpz ibias vssa vssa sg13_lv_nmos w=0.3u l=10u    ; matched to xsink_rg
xcut_pz   vg_pz pdb dpz vssa sg13_lv_nmos w=0.3u l=0.13u
xrg_pz    vg_pz vg_pz vrep_out vrep_out sg13_lv_pmos w=9u l=5u ng=60 ; matched to xrg
xcpz1     vg_pz vssa cap_cmim w=36.5u l=36.5u               ; holds vg_pz while out moves the copies' gates
xcpz2     vg_pz vssa cap_cmim w=36.5u l=36.5u
xrst_pz   vg_pz pd vssa vssa sg13_lv_nmos w=1u l=0.13u
.ends
