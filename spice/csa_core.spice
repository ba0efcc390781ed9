.subckt csa_core vdda vssa in out pz ibp ibs vrep vg_rst vg_pz trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pdb pre preb frst frstb

* bias from the ibp reference
xrefsw rtop pd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1      ; power-down cut, few mV drop at 10 uA
xref ibp ibp rtop vdda sg13_lv_pmos w=2u l=1u ng=1           ; 10 uA diode, long for mirror matching
xbp1 vbn ibp vdda vdda sg13_lv_pmos w=2u l=1u ng=1
xbn1 vbn vbn dbn1 vssa sg13_lv_nmos w=1.2u l=2.5u ng=1       ; sink reference, same length as the sink
xrbn1 dbn1 fb1 vssa rppd w=1u l=36u b=0                     ; 10 kohm, degenerates the reference like the sink
xfb1 fb1 pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* The sink mirrors the reference about 85 times, so its gate is filtered to keep the
* reference chain's noise out of the fold node. The bypass is held through the
* fast reset, since the filter cap charges from the 10 uA diode.
xvbn_filt vbn vssa vbn_f vbn_f sg13_lv_pmos w=0.15u l=40u ng=1     ; about 15 Mohm, corner under 1 kHz
xvbn_c1 vbn_f vssa cap_cmim w=70u l=70u                          ; 7.4 pF each, four for the sink gate noise
xvbn_c2 vbn_f vssa cap_cmim w=70u l=70u
xvbn_c3 vbn_f vssa cap_cmim w=70u l=70u
xvbn_c4 vbn_f vssa cap_cmim w=70u l=70u
xvbn_byp_n vbn frst vbn_f vssa sg13_lv_nmos w=1u l=0.13u ng=1
xvbn_byp_p vbn frstb vbn_f vdda sg13_lv_pmos w=1u l=0.13u ng=1
xbp2 vcn ibp vdda vdda sg13_lv_pmos w=2u l=1u ng=1
xbn2 vcn vcn fb2 vssa sg13_lv_nmos w=0.7u l=4u ng=1          ; long, so vcn sits a vdsat above the sink's need
xfb2 fb2 pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xvcn_filt vcn vssa vcn_f vcn_f sg13_lv_pmos w=0.15u l=40u ng=1     ; the cascode gate moves the fold node, filtered like vbn
xvcn_c vcn_f vssa cap_cmim w=70u l=70u
xvcn_byp_n vcn frst vcn_f vssa sg13_lv_nmos w=1u l=0.13u ng=1
xvcn_byp_p vcn frstb vcn_f vdda sg13_lv_pmos w=1u l=0.13u ng=1
xbp3 vbq ibp vdda vdda sg13_lv_pmos w=1u l=1u ng=1
xbn3 vbq vbq fb3 vssa sg13_lv_nmos w=0.4u l=0.5u ng=1        ; quiescent gate level of the pull-down
xfb3 fb3 pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* input device and folded cascode
xin fold in vdda vdda sg13_lv_pmos w=800u l=0.45u ng=80     ; 800 uA, vsg near 0.37 V at ff_hot keeps out_s 120 mV below vdda
xsink fold vbn_f dsink vssa sg13_lv_nmos w=78u l=2.5u ng=13    ; input plus cascode current, long for 1/f
xrsink dsink fsink vssa rppd w=24u l=10u b=0                 ; 115 ohm, 0.1 V that cuts the sink's own noise by about 1 + gm R
xfsink fsink pdb vssa vssa sg13_lv_nmos w=160u l=0.13u ng=32 ; foot switch, wide because its channel noise degenerates the sink
xcas load vcn_f fold vssa sg13_lv_nmos w=40u l=0.3u ng=8     ; wide, so fold sits high enough for the sink vdsat at ss_cold
xload load load vdda vdda sg13_lv_pmos w=48u l=1.5u ng=8     ; long for low gm and 1/f
xmirror mid load vdda vdda sg13_lv_pmos w=48u l=1.5u ng=8
xmsink mid vbn_f dmsink vssa sg13_lv_nmos w=4u l=2.5u ng=1     ; 44 uA, sets the cascode current through the loop
xrmsink dmsink fmid vssa rppd w=2u l=16.4u b=0               ; 2.3 kohm, matched to the reference's degeneration
xfmid fmid pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1

* class-ab output, quasi-floating gate on the pull-down
xpull out mid vdda vdda sg13_lv_pmos w=16u l=0.3u ng=4
xpush out qfg fout vssa sg13_lv_nmos w=3u l=0.5u ng=1
xfout fout pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1
xbattery mid qfg cap_cmim w=10u l=10u                        ; 150 fF, ten times the pull-down gate
xcutoff qfg vcn vbq vssa sg13_lv_nmos w=0.15u l=10u ng=1     ; weak long device, gate about 0.3 V above vbq, sets only the dc level
xqfgpre qfg frst vbq vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* miller compensation
xcc mid cz cap_cmim w=60u l=60u                              ; 5.4 pF
xrz cz out vssa rppd w=0.5u l=3.5u b=0                     ; zero near the output pole

* power-down pull-ups and clamps
xpuload load pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xpumid mid pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xpuibp ibp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xpdvbn vbn pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdvcn vcn pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdvbq vbq pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* level shift in rf's return
* Rf returns to out_s, S above the output, so in sits S higher and the input
* device runs at a smaller VSG. The bias block drops vrep_out by the same S, with
* a copy of the same 10 uA sink through the same pair of rs units.
xshcut rsh pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4     ; power-down cut, about 3 mV at 20 uA
xshd ibs ibs rsh vdda sg13_lv_pmos w=40u l=1u ng=4           ; 10 uA from ibs, wide so the copy saturates within 120 mV
xshs out_s ibs rsh vdda sg13_lv_pmos w=40u l=1u ng=4
xrs_a out_s out vssa rppd w=1u l=63u b=0                    ; two rs units, S of 87 mV at 10 uA
xrs_b out_s out vssa rppd w=1u l=63u b=0
xpuibs ibs pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* feedback
* Rf is four short sections at the small overdrive that the vg_rst replica sets,
* so its gate stays near 30 fF and Rf acts as a lumped resistor across the shaper
* band. Series sections also keep the negative C/6 of one quasi-static channel
* off Cf. Every Rpz copy is drawn the same way, with its gate on vg_pz, the same
* replica taken at the output level.
xcf out in cap_cmim w=25.8u l=25.8u                          ; 1 pF unit, 1 mV/fC
xrf1 in vg_rst rf1 out_s sg13_lv_pmos w=0.15u l=5u ng=1      ; 6 Mohm at the replica overdrive, well on the return side
xrf2 rf1 vg_rst rf2 out_s sg13_lv_pmos w=0.15u l=5u ng=1
xrf3 rf2 vg_rst rf3 out_s sg13_lv_pmos w=0.15u l=5u ng=1
xrf4 rf3 vg_rst out_s out_s sg13_lv_pmos w=0.15u l=5u ng=1

* Note that every Rpz copy and segment keeps its well on out, so a copy's
* conductance follows the same source voltage as Rf during a large pulse.

* fast reset and input precharge
* The reset leaves Cf holding S, which the loop then keeps.
xrstn in frst out_s vssa sg13_lv_nmos w=0.5u l=0.5u ng=1     ; under 20 kohm, shorts Rf well inside 2 us
xrstp in frstb out_s vdda sg13_lv_pmos w=1u l=0.5u ng=1
xpren in pre vrep vssa sg13_lv_nmos w=1u l=0.13u ng=1        ; lifts in from the junction clamp on wake
xprep in preb vrep vdda sg13_lv_pmos w=2u l=0.13u ng=1

* pole-zero capacitor
xcd1 out pz cap_cmim w=25.8u l=25.8u                          ; Cf unit, 40 pF in all
xcd2 out pz cap_cmim w=25.8u l=25.8u
xcd3 out pz cap_cmim w=25.8u l=25.8u
xcd4 out pz cap_cmim w=25.8u l=25.8u
xcd5 out pz cap_cmim w=25.8u l=25.8u
xcd6 out pz cap_cmim w=25.8u l=25.8u
xcd7 out pz cap_cmim w=25.8u l=25.8u
xcd8 out pz cap_cmim w=25.8u l=25.8u
xcd9 out pz cap_cmim w=25.8u l=25.8u
xcd10 out pz cap_cmim w=25.8u l=25.8u
xcd11 out pz cap_cmim w=25.8u l=25.8u
xcd12 out pz cap_cmim w=25.8u l=25.8u
xcd13 out pz cap_cmim w=25.8u l=25.8u
xcd14 out pz cap_cmim w=25.8u l=25.8u
xcd15 out pz cap_cmim w=25.8u l=25.8u
xcd16 out pz cap_cmim w=25.8u l=25.8u
xcd17 out pz cap_cmim w=25.8u l=25.8u
xcd18 out pz cap_cmim w=25.8u l=25.8u
xcd19 out pz cap_cmim w=25.8u l=25.8u
xcd20 out pz cap_cmim w=25.8u l=25.8u
xcd21 out pz cap_cmim w=25.8u l=25.8u
xcd22 out pz cap_cmim w=25.8u l=25.8u
xcd23 out pz cap_cmim w=25.8u l=25.8u
xcd24 out pz cap_cmim w=25.8u l=25.8u
xcd25 out pz cap_cmim w=25.8u l=25.8u
xcd26 out pz cap_cmim w=25.8u l=25.8u
xcd27 out pz cap_cmim w=25.8u l=25.8u
xcd28 out pz cap_cmim w=25.8u l=25.8u
xcd29 out pz cap_cmim w=25.8u l=25.8u
xcd30 out pz cap_cmim w=25.8u l=25.8u
xcd31 out pz cap_cmim w=25.8u l=25.8u
xcd32 out pz cap_cmim w=25.8u l=25.8u
xcd33 out pz cap_cmim w=25.8u l=25.8u
xcd34 out pz cap_cmim w=25.8u l=25.8u
xcd35 out pz cap_cmim w=25.8u l=25.8u
xcd36 out pz cap_cmim w=25.8u l=25.8u
xcd37 out pz cap_cmim w=25.8u l=25.8u
xcd38 out pz cap_cmim w=25.8u l=25.8u
xcd39 out pz cap_cmim w=25.8u l=25.8u
xcd40 out pz cap_cmim w=25.8u l=25.8u

* pole-zero resistor, fixed copies of rf
xrpz1_1 out vg_pz rpz1_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz1_2 rpz1_1 vg_pz rpz1_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz1_3 rpz1_2 vg_pz rpz1_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz1_4 rpz1_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz2_1 out vg_pz rpz2_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz2_2 rpz2_1 vg_pz rpz2_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz2_3 rpz2_2 vg_pz rpz2_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz2_4 rpz2_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz3_1 out vg_pz rpz3_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz3_2 rpz3_1 vg_pz rpz3_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz3_3 rpz3_2 vg_pz rpz3_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz3_4 rpz3_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz4_1 out vg_pz rpz4_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz4_2 rpz4_1 vg_pz rpz4_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz4_3 rpz4_2 vg_pz rpz4_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz4_4 rpz4_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz5_1 out vg_pz rpz5_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz5_2 rpz5_1 vg_pz rpz5_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz5_3 rpz5_2 vg_pz rpz5_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz5_4 rpz5_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz6_1 out vg_pz rpz6_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz6_2 rpz6_1 vg_pz rpz6_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz6_3 rpz6_2 vg_pz rpz6_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz6_4 rpz6_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz7_1 out vg_pz rpz7_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz7_2 rpz7_1 vg_pz rpz7_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz7_3 rpz7_2 vg_pz rpz7_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz7_4 rpz7_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz8_1 out vg_pz rpz8_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz8_2 rpz8_1 vg_pz rpz8_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz8_3 rpz8_2 vg_pz rpz8_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz8_4 rpz8_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz9_1 out vg_pz rpz9_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz9_2 rpz9_1 vg_pz rpz9_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz9_3 rpz9_2 vg_pz rpz9_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz9_4 rpz9_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz10_1 out vg_pz rpz10_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz10_2 rpz10_1 vg_pz rpz10_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz10_3 rpz10_2 vg_pz rpz10_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz10_4 rpz10_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz11_1 out vg_pz rpz11_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz11_2 rpz11_1 vg_pz rpz11_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz11_3 rpz11_2 vg_pz rpz11_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz11_4 rpz11_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz12_1 out vg_pz rpz12_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz12_2 rpz12_1 vg_pz rpz12_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz12_3 rpz12_2 vg_pz rpz12_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz12_4 rpz12_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz13_1 out vg_pz rpz13_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz13_2 rpz13_1 vg_pz rpz13_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz13_3 rpz13_2 vg_pz rpz13_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz13_4 rpz13_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz14_1 out vg_pz rpz14_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz14_2 rpz14_1 vg_pz rpz14_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz14_3 rpz14_2 vg_pz rpz14_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz14_4 rpz14_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz15_1 out vg_pz rpz15_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz15_2 rpz15_1 vg_pz rpz15_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz15_3 rpz15_2 vg_pz rpz15_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz15_4 rpz15_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz16_1 out vg_pz rpz16_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz16_2 rpz16_1 vg_pz rpz16_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz16_3 rpz16_2 vg_pz rpz16_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz16_4 rpz16_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz17_1 out vg_pz rpz17_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz17_2 rpz17_1 vg_pz rpz17_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz17_3 rpz17_2 vg_pz rpz17_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz17_4 rpz17_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz18_1 out vg_pz rpz18_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz18_2 rpz18_1 vg_pz rpz18_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz18_3 rpz18_2 vg_pz rpz18_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz18_4 rpz18_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz19_1 out vg_pz rpz19_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz19_2 rpz19_1 vg_pz rpz19_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz19_3 rpz19_2 vg_pz rpz19_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz19_4 rpz19_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz20_1 out vg_pz rpz20_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz20_2 rpz20_1 vg_pz rpz20_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz20_3 rpz20_2 vg_pz rpz20_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz20_4 rpz20_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz21_1 out vg_pz rpz21_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz21_2 rpz21_1 vg_pz rpz21_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz21_3 rpz21_2 vg_pz rpz21_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz21_4 rpz21_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz22_1 out vg_pz rpz22_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz22_2 rpz22_1 vg_pz rpz22_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz22_3 rpz22_2 vg_pz rpz22_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz22_4 rpz22_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz23_1 out vg_pz rpz23_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz23_2 rpz23_1 vg_pz rpz23_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz23_3 rpz23_2 vg_pz rpz23_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz23_4 rpz23_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz24_1 out vg_pz rpz24_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz24_2 rpz24_1 vg_pz rpz24_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz24_3 rpz24_2 vg_pz rpz24_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz24_4 rpz24_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz25_1 out vg_pz rpz25_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz25_2 rpz25_1 vg_pz rpz25_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz25_3 rpz25_2 vg_pz rpz25_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz25_4 rpz25_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz26_1 out vg_pz rpz26_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz26_2 rpz26_1 vg_pz rpz26_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz26_3 rpz26_2 vg_pz rpz26_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz26_4 rpz26_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz27_1 out vg_pz rpz27_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz27_2 rpz27_1 vg_pz rpz27_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz27_3 rpz27_2 vg_pz rpz27_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz27_4 rpz27_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz28_1 out vg_pz rpz28_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz28_2 rpz28_1 vg_pz rpz28_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz28_3 rpz28_2 vg_pz rpz28_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz28_4 rpz28_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz29_1 out vg_pz rpz29_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz29_2 rpz29_1 vg_pz rpz29_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz29_3 rpz29_2 vg_pz rpz29_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz29_4 rpz29_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz30_1 out vg_pz rpz30_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz30_2 rpz30_1 vg_pz rpz30_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz30_3 rpz30_2 vg_pz rpz30_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz30_4 rpz30_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz31_1 out vg_pz rpz31_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz31_2 rpz31_1 vg_pz rpz31_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz31_3 rpz31_2 vg_pz rpz31_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz31_4 rpz31_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz32_1 out vg_pz rpz32_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz32_2 rpz32_1 vg_pz rpz32_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz32_3 rpz32_2 vg_pz rpz32_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz32_4 rpz32_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz33_1 out vg_pz rpz33_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz33_2 rpz33_1 vg_pz rpz33_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz33_3 rpz33_2 vg_pz rpz33_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz33_4 rpz33_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz34_1 out vg_pz rpz34_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz34_2 rpz34_1 vg_pz rpz34_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz34_3 rpz34_2 vg_pz rpz34_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz34_4 rpz34_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz35_1 out vg_pz rpz35_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz35_2 rpz35_1 vg_pz rpz35_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz35_3 rpz35_2 vg_pz rpz35_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz35_4 rpz35_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz36_1 out vg_pz rpz36_1 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz36_2 rpz36_1 vg_pz rpz36_2 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz36_3 rpz36_2 vg_pz rpz36_3 out sg13_lv_pmos w=0.15u l=5u ng=1
xrpz36_4 rpz36_3 vg_pz pz out sg13_lv_pmos w=0.15u l=5u ng=1

* pole-zero resistor, trim segments of 1 to 16 sections of 4.845 um (128/31 down to 8/31 of a copy)
xseg4_1 out gate4 pz out sg13_lv_pmos w=0.15u l=4.845u ng=1
xon4 gate4 trim4 vg_pz vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb4 gate4 trimb4 vg_pz vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff4 gate4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg3_1 out gate3 seg3_1 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg3_2 seg3_1 gate3 pz out sg13_lv_pmos w=0.15u l=4.845u ng=1
xon3 gate3 trim3 vg_pz vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb3 gate3 trimb3 vg_pz vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff3 gate3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg2_1 out gate2 seg2_1 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg2_2 seg2_1 gate2 seg2_2 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg2_3 seg2_2 gate2 seg2_3 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg2_4 seg2_3 gate2 pz out sg13_lv_pmos w=0.15u l=4.845u ng=1
xon2 gate2 trim2 vg_pz vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb2 gate2 trimb2 vg_pz vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff2 gate2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg1_1 out gate1 seg1_1 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg1_2 seg1_1 gate1 seg1_2 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg1_3 seg1_2 gate1 seg1_3 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg1_4 seg1_3 gate1 seg1_4 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg1_5 seg1_4 gate1 seg1_5 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg1_6 seg1_5 gate1 seg1_6 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg1_7 seg1_6 gate1 seg1_7 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg1_8 seg1_7 gate1 pz out sg13_lv_pmos w=0.15u l=4.845u ng=1
xon1 gate1 trim1 vg_pz vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb1 gate1 trimb1 vg_pz vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff1 gate1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg0_1 out gate0 seg0_1 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_2 seg0_1 gate0 seg0_2 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_3 seg0_2 gate0 seg0_3 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_4 seg0_3 gate0 seg0_4 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_5 seg0_4 gate0 seg0_5 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_6 seg0_5 gate0 seg0_6 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_7 seg0_6 gate0 seg0_7 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_8 seg0_7 gate0 seg0_8 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_9 seg0_8 gate0 seg0_9 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_10 seg0_9 gate0 seg0_10 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_11 seg0_10 gate0 seg0_11 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_12 seg0_11 gate0 seg0_12 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_13 seg0_12 gate0 seg0_13 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_14 seg0_13 gate0 seg0_14 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_15 seg0_14 gate0 seg0_15 out sg13_lv_pmos w=0.15u l=4.845u ng=1
xseg0_16 seg0_15 gate0 pz out sg13_lv_pmos w=0.15u l=4.845u ng=1
xon0 gate0 trim0 vg_pz vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb0 gate0 trimb0 vg_pz vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff0 gate0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends
