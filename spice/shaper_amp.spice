.subckt shaper_amp vdda vssa inp inn out ibp pd pdb pre preb
+ ntail=16 nbleed=6 lbleed=4u wp=400u lp=0.3u ngp=40 wd=4u ld=0.5u fold=1 b=6 wo=24u lo=0.3u
+ wcut=4u wbat=40u

* bias from ibp
xbias_cut  sbias pd vdda vdda sg13_lv_pmos w=2u l=0.13u
xbias      ibp ibp sbias vdda sg13_lv_pmos w=4u l=0.5u
xnbias_cut snb pd vdda vdda sg13_lv_pmos w=2u l=0.13u
xnbias_src nbias ibp snb vdda sg13_lv_pmos w=4u l=0.5u
xnbias     nbias nbias vssa vssa sg13_lv_nmos w=1u l={2*lbleed}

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
xin_p      right inp tail tail sg13_lv_pmos w={wp} l={lp} ng={ngp}

* mirror loads, bleed sources take most of the pair current
xload_l    left left vssa vssa sg13_lv_nmos w={wd} l={ld}
xload_r    right right vssa vssa sg13_lv_nmos w={wd} l={ld}
xbleed_l   left nbias_f vssa vssa sg13_lv_nmos w={nbleed*1u} l={lbleed} ng={nbleed}
xbleed_r   right nbias_f vssa vssa sg13_lv_nmos w={nbleed*1u} l={lbleed} ng={nbleed}

* left half folded to the pmos side
xfold      fp left vssa vssa sg13_lv_nmos w={fold*wd} l={ld} ng={fold}
xfold_cut  sfold pd vdda vdda sg13_lv_pmos w={wo*fold/b} l=0.13u
xfold_p    fp fp sfold vdda sg13_lv_pmos w={wo*fold/b} l={lo}

* class-a output, both halves mirrored with ratio b
xout_cut   sout pd vdda vdda sg13_lv_pmos w={wo} l=0.13u ng={max(1,floor(wo/4u))}
xout_p     out fp sout vdda sg13_lv_pmos w={wo} l={lo} ng={max(1,floor(wo/4u))}
xout_n     out right vssa vssa sg13_lv_nmos w={b*wd} l={ld} ng={b}

* class-ab helpers on quasi-floating gates
xhelp_n    out gn vssa vssa sg13_lv_nmos w={wd/10} l={ld}
xbat_n     fp gn cap_cmim w={wbat} l={wbat}
xcut_n     gn right right vssa sg13_lv_nmos w={wcut} l=0.13u
xpre_n     gn pre right vssa sg13_lv_nmos w=0.3u l=0.13u
xhelp_p    out gp sout vdda sg13_lv_pmos w={wo/b/10} l={lo}
xbat_p     right gp cap_cmim w={wbat} l={wbat}
xcut_p     gp fp fp vdda sg13_lv_pmos w={wcut} l=0.13u
xpre_p     gp preb fp vdda sg13_lv_pmos w=0.3u l=0.13u

* power-down clamp
xclamp     fp pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends
