.subckt csa_core vdda vssa in out pz ibp vref1 vg_rst trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pdb pre preb frst frstb

* bias from the ibp reference
xrefsw rtop pd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1      ; power-down cut, few mV drop at 10 uA
xref ibp ibp rtop vdda sg13_lv_pmos w=2u l=1u ng=1           ; 10 uA diode, long for mirror matching
xbp1 vbn ibp vdda vdda sg13_lv_pmos w=2u l=1u ng=1
xbn1 vbn vbn fb1 vssa sg13_lv_nmos w=0.6u l=1u ng=1          ; sink reference, 1/75 of the sink
xfb1 fb1 pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* The sink mirrors the reference 75 times, so its gate is filtered to keep the
* reference chain's noise out of the fold node. Bypassed during precharge.
xvbn_filt vbn vssa vbn_f vbn_f sg13_lv_pmos w=0.15u l=40u ng=1     ; about 15 Mohm, corner under 1 kHz
xvbn_c1 vbn_f vssa cap_cmim w=70u l=70u                          ; 7.4 pF
xvbn_c2 vbn_f vssa cap_cmim w=70u l=70u
xvbn_byp_n vbn pre vbn_f vssa sg13_lv_nmos w=1u l=0.13u ng=1
xvbn_byp_p vbn preb vbn_f vdda sg13_lv_pmos w=1u l=0.13u ng=1
xbp2 vcn ibp vdda vdda sg13_lv_pmos w=2u l=1u ng=1
xbn2 vcn vcn fb2 vssa sg13_lv_nmos w=0.7u l=4u ng=1          ; long, so vcn sits a vdsat above the sink's need
xfb2 fb2 pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xvcn_filt vcn vssa vcn_f vcn_f sg13_lv_pmos w=0.15u l=40u ng=1     ; the cascode gate moves the fold node, filtered like vbn
xvcn_c vcn_f vssa cap_cmim w=70u l=70u
xvcn_byp_n vcn pre vcn_f vssa sg13_lv_nmos w=1u l=0.13u ng=1
xvcn_byp_p vcn preb vcn_f vdda sg13_lv_pmos w=1u l=0.13u ng=1
xbp3 vbq ibp vdda vdda sg13_lv_pmos w=1u l=1u ng=1
xbn3 vbq vbq fb3 vssa sg13_lv_nmos w=0.4u l=0.5u ng=1        ; quiescent gate level of the pull-down
xfb3 fb3 pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* input device and folded cascode
xin fold in vdda vdda sg13_lv_pmos w=200u l=0.2u ng=20       ; about 700 uA, vsg above the shaper pairs plus tail at every corner
xsink fold vbn_f fsink vssa sg13_lv_nmos w=43u l=1u ng=9       ; input plus cascode current
xfsink fsink pdb vssa vssa sg13_lv_nmos w=40u l=0.13u ng=8   ; foot switch, under 10 mV at 750 uA
xcas load vcn_f fold vssa sg13_lv_nmos w=10u l=0.3u ng=2
xload load load vdda vdda sg13_lv_pmos w=40u l=0.3u ng=8     ; low-impedance fold, pole near 1 GHz
xmirror mid load vdda vdda sg13_lv_pmos w=40u l=0.3u ng=8
xmsink mid vbn_f fmid vssa sg13_lv_nmos w=3u l=1u ng=1         ; 65 uA, sets the cascode current through the loop
xfmid fmid pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1

* class-ab output, quasi-floating gate on the pull-down
xpull out mid vdda vdda sg13_lv_pmos w=16u l=0.3u ng=4
xpush out qfg fout vssa sg13_lv_nmos w=3u l=0.5u ng=1
xfout fout pdb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1
xbattery mid qfg cap_cmim w=10u l=10u                        ; 150 fF, ten times the pull-down gate
xcutoff qfg vcn vbq vssa sg13_lv_nmos w=0.15u l=10u ng=1     ; gate below source, leakage-only resistor
xqfgpre qfg pre vbq vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* miller compensation
xcc mid cz cap_cmim w=60u l=60u                              ; 5.4 pF, 60 degrees at 2 pF detector
xrz cz out vssa rppd w=0.5u l=4u b=0                       ; zero near the output pole

* power-down pull-ups
xpuload load pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xpumid mid pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* feedback
xcf out in cap_cmim w=25.8u l=25.8u                          ; 1 pF unit, 1 mV/fC
xrf in vg_rst out out sg13_lv_pmos w=0.15u l=160u ng=1       ; 20 Mohm triode at typical, well on the output side

* Note that every Rpz copy and segment keeps its well on out like Rf, so a copy's
* conductance follows the same source voltage as Rf during a large pulse.

* fast reset and input precharge
xrstn in frst out vssa sg13_lv_nmos w=0.5u l=0.5u ng=1       ; under 20 kohm, shorts Cf well inside 2 us
xrstp in frstb out vdda sg13_lv_pmos w=1u l=0.5u ng=1
xpren in pre vref1 vssa sg13_lv_nmos w=1u l=0.13u ng=1       ; lifts in from the junction clamp on wake
xprep in preb vref1 vdda sg13_lv_pmos w=2u l=0.13u ng=1

* pole-zero capacitor

xcd1 out pz cap_cmim w=25.8u l=25.8u                          ; Cf unit, 20 pF in all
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

* pole-zero resistor, fixed copies
xrpz1 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1        ; copy of rf
xrpz2 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz3 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz4 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz5 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz6 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz7 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz8 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz9 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz10 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz11 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz12 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz13 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz14 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz15 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz16 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz17 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1
xrpz18 out vg_rst pz out sg13_lv_pmos w=0.15u l=160u ng=1

* pole-zero resistor, trim segments
xseg4 out gate4 pz out sg13_lv_pmos w=0.15u l=77.5u ng=1   ; 64/31 of a copy
xon4 gate4 trim4 vg_rst vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb4 gate4 trimb4 vg_rst vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff4 gate4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg3 out gate3 pz out sg13_lv_pmos w=0.15u l=155u ng=1   ; 32/31 of a copy
xon3 gate3 trim3 vg_rst vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb3 gate3 trimb3 vg_rst vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff3 gate3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg2 out gate2 pz out sg13_lv_pmos w=0.15u l=310u ng=1   ; 16/31 of a copy
xon2 gate2 trim2 vg_rst vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb2 gate2 trimb2 vg_rst vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff2 gate2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg1 out gate1 pz out sg13_lv_pmos w=0.15u l=620u ng=1   ; 8/31 of a copy
xon1 gate1 trim1 vg_rst vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb1 gate1 trimb1 vg_rst vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff1 gate1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xseg0 out gate0 pz out sg13_lv_pmos w=0.15u l=1240u ng=1   ; 4/31 of a copy
xon0 gate0 trim0 vg_rst vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xonb0 gate0 trimb0 vg_rst vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff0 gate0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* wire loads
cwin in vssa 100f
cwout out vssa 100f
cwpz pz vssa 50f
.ends
