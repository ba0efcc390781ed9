.subckt shaper vdda vssa pz out vref1 vrep vbl ib_amp1 ib_amp2 pd pdb pre preb

* first biquad, rd also sets the cr pole with cd
xrd        pz a1 vssa rppd w=1u l=50.35u b=0
xr2        a1 v1 vssa rppd w=1u l=100.7u b=0
xr3        a1 b1 vssa rppd w=1u l=29.35u b=0
xc1a       a1 vssa cap_cmim w=66.2u l=66.2u
xc1b       a1 vssa cap_cmim w=66.2u l=66.2u
xc2        v1 b1 cap_cmim w=44.3u l=44.3u
xamp1      vdda vssa vref1 b1 v1 ib_amp1 pd pdb pre preb shaper_amp
xload1a    v1 vssa cap_cmim w=80u l=80u
xload1b    v1 vssa cap_cmim w=80u l=80u

* vref2 divider and filter
xdiv_top   vrep vdiv vssa rppd w=0.5u l=235u b=0
xdiv_bot   vdiv vbl vssa rppd w=0.5u l=549u b=0
xfilt      vdiv vdda vref2 vssa sg13_lv_nmos w=0.15u l=50u
xfilt_byp_n vdiv pre vref2 vssa sg13_lv_nmos w=0.5u l=0.13u
xfilt_byp_p vdiv preb vref2 vdda sg13_lv_pmos w=0.5u l=0.13u
xfilt_c    vref2 vssa cap_cmim w=57.7u l=57.7u

* second biquad
xr4        v1 a2 vssa rppd w=0.5u l=58.44u b=0
xr5        a2 out vssa rppd w=0.5u l=155.76u b=0
xr6        a2 b2 vssa rppd w=0.5u l=113.26u b=0
xc3        a2 vssa cap_cmim w=57.7u l=57.7u
xc4        out b2 cap_cmim w=18.26u l=18.26u
xload2     out vssa cap_cmim w=57.7u l=57.7u
xamp2      vdda vssa vref2 b2 out ib_amp2 pd pdb pre preb shaper_amp
+ ntail=4 nboost=1.4 wp=40u ngp=4 wd=1u b=5 m=2 wo=5u wbat=12u

* estimated wire loads
cw_v1      v1 vssa 30f
cw_vref2   vref2 vssa 20f
.ends
