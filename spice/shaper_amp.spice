.subckt shaper_amp vdda vssa inp inn out ibp pd pdb pre preb
+ ntail=20 nboost=7 wp=200u lp=0.3u ngp=20 wd=3u ld=0.5u b=5 m=2 wo=16u lo=0.5u wbat=18u wcut=2u

* bias from ibp
xbias_cut  sbias pd vdda vdda sg13_lv_pmos w=2u l=0.13u
xbias      ibp ibp sbias vdda sg13_lv_pmos w=8u l=0.5u ng=2
xnbias_cut snb pd vdda vdda sg13_lv_pmos w=2u l=0.13u
xnbias_src nbias ibp snb vdda sg13_lv_pmos w=8u l=0.5u ng=2
xnbias     nbias nbias vssa vssa sg13_lv_nmos w=1u l=1u

* bias filters, bypassed during precharge
xnfilt     nbias vdda nbias_f vssa sg13_lv_nmos w=0.15u l=20u
xnfilt_byp nbias pre nbias_f vssa sg13_lv_nmos w=1u l=0.13u
xnfilt_c   nbias_f vssa cap_cmim w=50u l=50u
xpfilt     ibp vssa pbias_f vdda sg13_lv_pmos w=0.15u l=20u
xpfilt_byp ibp preb pbias_f vdda sg13_lv_pmos w=1u l=0.13u
xpfilt_c   pbias_f vdda cap_cmim w=50u l=50u

* tail and input pair
xtail_cut  stail pd vdda vdda sg13_lv_pmos w={ntail*2u} l=0.13u ng={ntail}
xtail      tail pbias_f stail vdda sg13_lv_pmos w={ntail*8u} l=0.5u ng={2*ntail}
xin_n      left inn tail tail sg13_lv_pmos w={wp} l={lp} ng={ngp}
xin_p      x inp tail tail sg13_lv_pmos w={wp} l={lp} ng={ngp}

* gain-boosted mirror loads
xload_l    left left vssa vssa sg13_lv_nmos w={wd} l={ld}
xload_r    x x vssa vssa sg13_lv_nmos w={wd} l={ld}
xboost_l   left nbias_f vssa vssa sg13_lv_nmos w={nboost*1u} l=1u ng={max(1,floor(nboost/2))}
xboost_r   x nbias_f vssa vssa sg13_lv_nmos w={nboost*1u} l=1u ng={max(1,floor(nboost/2))}

* fold to the pmos side
xfold      xp left vssa vssa sg13_lv_nmos w={b/m*wd} l={ld} ng={max(1,floor(b/m*wd/4u))}
xfold_cut  sfold pd vdda vdda sg13_lv_pmos w={wo/m/4} l=0.13u
xfold_p    xp xp sfold vdda sg13_lv_pmos w={wo/m} l={lo} ng={max(1,floor(wo/m/4u))}

* class-ab output
xout_cut   sout pd vdda vdda sg13_lv_pmos w={wo/4} l=0.13u ng={max(1,floor(wo/16u))}
xout_p     out xp sout vdda sg13_lv_pmos w={wo} l={lo} ng={max(1,floor(wo/4u))}
xout_n     out y vssa vssa sg13_lv_nmos w={b*wd} l={ld} ng={max(1,floor(b*wd/4u))}

* quasi-floating gate
xbattery   xp y cap_cmim w={wbat} l={wbat}
xcutoff    y x x vssa sg13_lv_nmos w={wcut} l=0.13u
xprecharge y pre x vssa sg13_lv_nmos w=0.3u l=0.13u
xdummy     y preb y vssa sg13_lv_nmos w=0.15u l=0.13u

* power-down clamp
xclamp     xp pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends
