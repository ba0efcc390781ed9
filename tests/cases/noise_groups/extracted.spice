* extracted, fingers split and drain and source swapped on one
.subckt csa_core vdda vssa in out vg_rst
X0 a_10_20# in vdda vdda sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=0.6u
X1 vdda in a_10_20# vdda sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=0.6u
X2 a_10_20# a_30_40# vssa vssa sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=6u l=2.5u
X3 in vg_rst a_50_60# out sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=0.15u l=5u
X4 a_50_60# vg_rst out out sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=0.15u l=5u
X5 out in cap_cmim w=25.8u l=25.8u
X6 a_70_80# vssa vssa vssa sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
.ends
