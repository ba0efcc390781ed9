.subckt shaper_amp vdda vssa inp inn out ibp pd pdb pre preb
+ ntail=16 nbleed=6 lbleed=2u wp=800u lp=0.5u ngp=80 wd=4u ld=1u fold=1 b=7 wo=28u lo=1u
+ wcut=4u wbat=40u

* bias from ibp, 5 ua
xbias_cut  sbias pd vdda vdda sg13_lv_pmos w=2u l=0.13u
xbias      ibp ibp sbias vdda sg13_lv_pmos w=4u l=0.5u
xnbias_cut snb pd vdda vdda sg13_lv_pmos w=2u l=0.13u
xnbias_src nbias ibp snb vdda sg13_lv_pmos w=4u l=0.5u
xnbias     nbias nbias vssa vssa sg13_lv_nmos w=1u l={2*lbleed}   ; twice the bleed length, so each 1 um bleed finger carries 10 ua

* bias filters, bypassed during precharge
xnfilt     nbias vdda nbias_f vssa sg13_lv_nmos w=0.15u l=20u
xnfilt_byp nbias pre nbias_f vssa sg13_lv_nmos w=2u l=0.13u   ; transmission gates, since either half alone
xnfilt_bypp nbias preb nbias_f vdda sg13_lv_pmos w=4u l=0.13u ; barely conducts at ss_cold
xnfilt_c   nbias_f vssa cap_cmim w=50u l=50u
xpfilt     ibp vssa pbias_f vdda sg13_lv_pmos w=0.15u l=20u
xpfilt_byp ibp preb pbias_f vdda sg13_lv_pmos w=4u l=0.13u
xpfilt_bypn ibp pre pbias_f vssa sg13_lv_nmos w=2u l=0.13u
xpfilt_c   pbias_f vdda cap_cmim w=50u l=50u

* tail and input pair
xtail_cut  stail pd vdda vdda sg13_lv_pmos w={ntail*2u} l=0.13u ng={ntail}
xtail      tail pbias_f stail vdda sg13_lv_pmos w={ntail*8u} l=0.5u ng={2*ntail}
xin_n      left inn tail tail sg13_lv_pmos w={wp} l={lp} ng={ngp}   ; weak inversion, and area for the flicker noise
xin_p      right inp tail tail sg13_lv_pmos w={wp} l={lp} ng={ngp}

* gain-boosted mirror loads
* The bleed sources take most of the pair current, so the diodes run starved and
* b sets a large current gain for a small output current. The bleed gates are
* common to both halves, so their noise cancels at out like the tail noise.
xload_l    left left vssa vssa sg13_lv_nmos w={wd} l={ld}
xload_r    right right vssa vssa sg13_lv_nmos w={wd} l={ld}
xbleed_l   left nbias_f vssa vssa sg13_lv_nmos w={nbleed*1u} l={lbleed} ng={nbleed}
xbleed_r   right nbias_f vssa vssa sg13_lv_nmos w={nbleed*1u} l={lbleed} ng={nbleed}

* left half folded to the pmos side
xfold      fp left vssa vssa sg13_lv_nmos w={fold*wd} l={ld} ng={fold}
xfold_cut  sfold pd vdda vdda sg13_lv_pmos w={wo*fold/b} l=0.13u
xfold_p    fp fp sfold vdda sg13_lv_pmos w={wo*fold/b} l={lo}

* output, both halves mirrored with the ratio b
xout_cut   sout pd vdda vdda sg13_lv_pmos w={wo} l=0.13u ng={max(1,floor(wo/4u))}
xout_p     out fp sout vdda sg13_lv_pmos w={wo} l={lo} ng={max(1,floor(wo/4u))}
xout_n     out right vssa vssa sg13_lv_nmos w={b*wd} l={ld} ng={b}

* class-ab helpers on quasi-floating gates
* Each helper takes its dc from its own half through the cut-off device and its
* signal from the other half through the battery, so it pushes or pulls hard
* when the other half runs out of current. Gate tunnelling sets the dc of a
* quasi-floating gate in equilibrium, up to 0.12 V off at ss_cold, so the helpers
* are kept at a tenth of the diode current and the mirrors set the quiescent point.
xhelp_n    out gn vssa vssa sg13_lv_nmos w={wd/10} l={ld}
xbat_n     fp gn cap_cmim w={wbat} l={wbat}
xcut_n     gn right right vssa sg13_lv_nmos w={wcut} l=0.13u
xpre_n     gn pre right vssa sg13_lv_nmos w=0.3u l=0.13u
xhelp_p    out gp sout vdda sg13_lv_pmos w={wo/b/10} l={lo}
xbat_p     right gp cap_cmim w={wbat} l={wbat}
xcut_p     gp fp fp vdda sg13_lv_pmos w={wcut} l=0.13u
xpre_p     gp preb fp vdda sg13_lv_pmos w=0.3u l=0.13u

* power-down clamp, turns the nmos helper off through its battery
xclamp     fp pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xpu_ibp    ibp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u     ; bias line defined while its source is cut
.ends
