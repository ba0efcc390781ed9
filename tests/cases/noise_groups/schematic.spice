.subckt csa_core vdda vssa in out vg_rst
xin fold in vdda vdda sg13_lv_pmos w=20u l=0.6u ng=2    ; two fingers
xsink fold vbn vssa vssa sg13_lv_nmos w=6u l=2.5u ng=1
xrf1 in vg_rst rf1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrf2 rf1 vg_rst out out sg13_lv_pmos w=0.15u l=5u ng=1
xcf out in cap_cmim w=25.8u l=25.8u
.ends
