.subckt csa_core vdda vssa in out pz ibp vref1 vg_rst trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 pd pdb pre preb frst frstb
r1 in out 20meg
.ends
