.subckt crest_channel vdda vssa vddd vssd in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready

xsequencer vddd vssd clk rst_n pd seq_precharge seq_fast_reset seq_ready wake_sequencer

* pd and rst_n force the asserted state, also with the clock stopped
xpd_inv    pdn pd vddd vssd sg13g2_inv_1
xactive    active pdn rst_n vddd vssd sg13g2_and2_1
xidle      idle active vddd vssd sg13g2_inv_1
xpd_buf    pd_a pdn vddd vssd sg13g2_inv_2
xpdb_buf   pdb_a pd_a vddd vssd sg13g2_inv_2
xpre_or    pre_a seq_precharge idle vddd vssd sg13g2_or2_1
xpreb_inv  preb_a pre_a vddd vssd sg13g2_inv_1
xfrst_or   frst_a seq_fast_reset idle vddd vssd sg13g2_or2_1
xfrstb_inv frstb_a frst_a vddd vssd sg13g2_inv_1
xready_and ready seq_ready active vddd vssd sg13g2_and2_1

* trim complements
xtrim_inv4 trimb4 trim4 vddd vssd sg13g2_inv_1
xtrim_inv3 trimb3 trim3 vddd vssd sg13g2_inv_1
xtrim_inv2 trimb2 trim2 vddd vssd sg13g2_inv_1
xtrim_inv1 trimb1 trim1 vddd vssd sg13g2_inv_1
xtrim_inv0 trimb0 trim0 vddd vssd sg13g2_inv_1

* The reference filter bypass and the qfg precharge are held to the end of the
* fast reset, because the in precharge pulls vrep while it is closed.
xbias vdda vssa ibias ib_csa ib_shift ib_amp1 ib_amp2 vref1 vrep vrep_out vbl vg_rst vg_pz pd_a pdb_a frst_a frstb_a bias

xcsa vdda vssa in csa_out pz ib_csa ib_shift vrep vg_rst vg_pz trim4 trim3 trim2 trim1 trim0
+ trimb4 trimb3 trimb2 trimb1 trimb0 pd_a pdb_a pre_a preb_a frst_a frstb_a csa_core

xshaper vdda vssa pz out vref1 vrep_out vbl ib_amp1 ib_amp2 pd_a pdb_a frst_a frstb_a pre_a preb_a shaper

* estimated wire loads
cw_in     in     vssa 50f
cw_out    out    vssa 40f
cw_vref1  vref1  vssa 30f
cw_vrep   vrep   vssa 30f
cw_vrep_out vrep_out vssa 20f
cw_vg_pz  vg_pz  vssa 20f
cw_vbl    vbl    vssa 20f
cw_pd     pd_a   vssa 25f
cw_pdb    pdb_a  vssa 25f
cw_pre    pre_a  vssa 25f
cw_preb   preb_a vssa 25f
cw_frst   frst_a vssa 15f
cw_frstb  frstb_a vssa 15f
.ends
