csa core and shaper, dc levels and the common-mode limit of the shaper input pairs
.include $ROOT/spice/shaper.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

cdet in 0 10p
ileak in 0 dc 1n

iref 0 ibias 10u
xbias vdda 0 ibias ib_csa ib_shift ib_amp1 ib_amp2 vref1 vrep vrep_out vbl vg_rst vg_pz pd pdb frst frstb bias

vpd pd 0 0
vpdb pdb 0 {vddd}
vpre pre 0 0
vpreb preb 0 {vddd}
vfrst frst 0 0
vfrstb frstb 0 {vddd}
vt4 trim4 0 {vddd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtb4 trimb4 0 0
vtb3 trimb3 0 {vddd}
vtb2 trimb2 0 {vddd}
vtb1 trimb1 0 {vddd}
vtb0 trimb0 0 {vddd}

xdut vdda 0 in csa_out pz ib_csa ib_shift vrep vg_rst vg_pz trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0
+ pd pdb pre preb frst frstb csa_core
xshaper vdda 0 pz out vref1 vrep_out vbl ib_amp1 ib_amp2 pd pdb frst frstb pre preb shaper
cout out 0 2p

* as in the noise bench, ss_cold finds its operating point only from near the
* level of in
.nodeset v(in)=0.56

.control
set num_threads=1
op

let in_v = v(in)
let csa_out_v = v(csa_out)
let out_s_v = v(xdut.out_s)
let shift_v = v(xdut.out_s) - v(csa_out)
let pz_v = v(pz)
let vref1_v = v(vref1)
let vref2_v = v(xshaper.vref2)
let fold_v = v(xdut.fold)
let vbl_v = v(vbl)
let vsg_input = v(vdda) - v(in)
let id_input_ua = 1e6*@n.xdut.xin.nsg13_lv_pmos[ids]
print in_v csa_out_v out_s_v shift_v pz_v vref1_v vref2_v vbl_v fold_v vsg_input id_input_ua

* The pair source follows the common mode, so the limit is where the tail
* leaves saturation: the cut switch drop, the tail vdsat and the pair vsg
* below vdda.
let first_cut_mv = 1e3*(v(vdda) - v(xshaper.xbiquad1.xamp1.xamp.stail))
let first_tail_vdsat_mv = 1e3*abs(@n.xshaper.xbiquad1.xamp1.xamp.xtail.nsg13_lv_pmos[vdss])
let first_tail_vds_mv = 1e3*(v(xshaper.xbiquad1.xamp1.xamp.stail) - v(xshaper.xbiquad1.xamp1.xamp.tail))
let first_pair_vsg_mv = 1e3*(v(xshaper.xbiquad1.xamp1.xamp.tail) - v(vref1))
let first_tail_ua = 1e6*abs(@n.xshaper.xbiquad1.xamp1.xamp.xtail.nsg13_lv_pmos[ids])
let first_cm_limit_v = v(vdda) - (first_cut_mv + first_tail_vdsat_mv + first_pair_vsg_mv)/1e3
let first_cm_limit_nocut_v = v(vdda) - (first_tail_vdsat_mv + first_pair_vsg_mv)/1e3
let first_cm_margin_mv = 1e3*first_cm_limit_v - 1e3*v(vref1)
print first_cut_mv first_tail_vdsat_mv first_tail_vds_mv first_pair_vsg_mv first_tail_ua first_cm_limit_v first_cm_limit_nocut_v first_cm_margin_mv

let second_cut_mv = 1e3*(v(vdda) - v(xshaper.xbiquad2.xamp2.xamp.stail))
let second_tail_vdsat_mv = 1e3*abs(@n.xshaper.xbiquad2.xamp2.xamp.xtail.nsg13_lv_pmos[vdss])
let second_tail_vds_mv = 1e3*(v(xshaper.xbiquad2.xamp2.xamp.stail) - v(xshaper.xbiquad2.xamp2.xamp.tail))
let second_pair_vsg_mv = 1e3*(v(xshaper.xbiquad2.xamp2.xamp.tail) - v(xshaper.vref2))
let second_tail_ua = 1e6*abs(@n.xshaper.xbiquad2.xamp2.xamp.xtail.nsg13_lv_pmos[ids])
let second_cm_limit_v = v(vdda) - (second_cut_mv + second_tail_vdsat_mv + second_pair_vsg_mv)/1e3
print second_cut_mv second_tail_vdsat_mv second_tail_vds_mv second_pair_vsg_mv second_tail_ua second_cm_limit_v

* Rf from a 1 nA step of the leakage, since the input gate current also
* flows through it. Rf runs from in to out_s.
let drop = v(xdut.out_s) - v(in)
set drop = "$&drop"
alter ileak dc=2n
op
let rf_mohm = (v(xdut.out_s) - v(in) - $drop)/1n/1e6
print rf_mohm

* Static drop across Rf against the leakage, 4 nA out of in to 4 nA into
* it. Another input device brings another gate current into in, which
* reads as a change of leakage. The steps are small so that each operating
* point starts from the last.
set leaks = ( 4e-9 3.75e-9 3.5e-9 3.25e-9 3e-9 2.75e-9 2.5e-9 2.25e-9 2e-9
+ 1.75e-9 1.5e-9 1.25e-9 1e-9 0.75e-9 0.5e-9 0.25e-9 0e-9 -0.25e-9 -0.5e-9
+ -0.75e-9 -1e-9 -1.25e-9 -1.5e-9 -1.75e-9 -2e-9 -2.25e-9 -2.5e-9 -2.75e-9
+ -3e-9 -3.25e-9 -3.5e-9 -3.75e-9 -4e-9 )
echo "ileak_a drop_mv in_v" > drops.txt
foreach leak $leaks
  alter ileak dc=$leak
  op
  let drop_mv = 1e3*(v(xdut.out_s) - v(in))
  set drop_text = "$&drop_mv"
  set level_text = "$&v(in)"
  echo "$leak $drop_text $level_text" >> drops.txt
end
.endc
.end
