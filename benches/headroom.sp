* ragscale headroom, Vsd - Vdsat of every stage at outp of 0.2 and 0.8 V
.include core_fixture.spice

* outp held by a source, outn terminated
vout outp 0 0.2
xterm_n outn 0 ragscale_term
xload_n outn 0 front_end_load

* Replicas of the drawn matrix devices, for their Vdsat
* An extracted matrix has numbered devices, so each probed slot device is
* copied here with its gate, source and drain held at the slot's node voltages.
* The copies carry their own current from the holding sources, not the slot's.
e_uc_g uc_g 0 xcore.vbp 0 1
e_uc_d uc_d 0 xcore.xmatrix.xs_1_5_tail 0 1
xrep_unit_core uc_d uc_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=7.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
e_ue_d ue_d 0 xcore.xmatrix.xs_1_6_tail 0 1
xrep_unit_ext ue_d uc_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=7.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
e_ub_d ub_d 0 xcore.xmatrix.xs_4_4_tail1 0 1
xrep_unit_binary ub_d uc_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=7.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
e_cc_g cc_g 0 xcore.vbc_core 0 1
e_cc_d cc_d 0 xcore.src_0 0 1
xrep_cascode_core cc_d cc_g uc_d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
e_ce_g ce_g 0 xcore.vbc_gate 0 1
e_ce_d ce_d 0 xcore.src_62 0 1
xrep_cascode_ext ce_d ce_g ue_d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
e_ub8_d ub8_d 0 xcore.xmatrix.xs_4_4_tail8 0 1
e_cb_d cb_d 0 xcore.src_b8 0 1
xrep_cascode_binary cb_d cc_g ub8_d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The bias copies are vector instances, whose bracketed names cannot be probed,
* so their Vds is read from their drain node and their Vdsat from an identical
* device at the same gate voltage. Each sink is a cascode over a stack of four,
* whose top device (MNIN1 in the reference) is the one that must stay saturated,
* and the copies share the reference's inner node voltages.
.control
set num_threads=1
* Plain Newton from the start fails its 100 iterations on the core, so go
* straight to the gmin steps, which reach the same point.
option noopiter
* KLU factors the core's matrix at a small part of the cost of the default
* solver, whose reordering took most of the time of each operating point.
option klu
let worst = 1

* outp at 0.2 V
alter vout dc=0.2
op
* stop if a probed slot node is not in the netlist, which would leave it floating
if v(uc_d) < v(vdd) / 2 | v(ue_d) < v(vdd) / 2 | v(ub_d) < v(vdd) / 2 | v(ub8_d) < v(vdd) / 2
  echo "headroom: a probed slot node sits below vdd / 2, so its name is not in the matrix netlist"
  quit 1
end
let margin = (v(vdd) - v(xcore.xmatrix.xs_1_5_tail) - abs(@m.xrep_unit_core.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "unit_core_0v2_mv = $&margin"
set unit_core_0v2 = $&margin
let margin = (v(vdd) - v(xcore.xmatrix.xs_1_6_tail) - abs(@m.xrep_unit_ext.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "unit_ext_0v2_mv = $&margin"
set unit_ext_0v2 = $&margin
let margin = (v(vdd) - v(xcore.xmatrix.xs_4_4_tail1) - abs(@m.xrep_unit_binary.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "unit_binary_0v2_mv = $&margin"
set unit_binary_0v2 = $&margin
let margin = (v(xcore.xmatrix.xs_1_5_tail) - v(xcore.src_0) - abs(@m.xrep_cascode_core.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "cascode_core_0v2_mv = $&margin"
set cascode_core_0v2 = $&margin
let margin = (v(xcore.xmatrix.xs_1_6_tail) - v(xcore.src_62) - abs(@m.xrep_cascode_ext.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "cascode_ext_0v2_mv = $&margin"
set cascode_ext_0v2 = $&margin
let margin = (v(xcore.xmatrix.xs_4_4_tail8) - v(xcore.src_b8) - abs(@m.xrep_cascode_binary.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "cascode_binary_0v2_mv = $&margin"
set cascode_binary_0v2 = $&margin
let margin = (abs(@m.xcore.xswitch_0.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xswitch_0.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "switch_core_0v2_mv = $&margin"
set switch_core_0v2 = $&margin
let margin = (abs(@m.xcore.xswitch_62.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xswitch_62.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "switch_ext_0v2_mv = $&margin"
set switch_ext_0v2 = $&margin
let margin = (abs(@m.xcore.xswitch_b8.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xswitch_b8.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "switch_binary_0v2_mv = $&margin"
set switch_binary_0v2 = $&margin
let margin = (abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_reference_0v2_mv = $&margin"
set sink_reference_0v2 = $&margin
let margin = (v(xcore.xbias.vbp_d) - v(xcore.xbias.vbp_1) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_vbp_0v2_mv = $&margin"
set sink_vbp_0v2 = $&margin
let margin = (v(xcore.vbp) - v(xcore.xbias.vbp_d) - abs(@m.xcore.xbias.xmcin.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_cascode_vbp_0v2_mv = $&margin"
set sink_cascode_vbp_0v2 = $&margin
let margin = (v(xcore.xbias.core_d) - v(xcore.xbias.core_1) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_vbc_core_0v2_mv = $&margin"
set sink_vbc_core_0v2 = $&margin
let margin = (v(xcore.vbc_core) - v(xcore.xbias.core_d) - abs(@m.xcore.xbias.xmcin.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_cascode_vbc_core_0v2_mv = $&margin"
set sink_cascode_vbc_core_0v2 = $&margin
let margin = (v(xcore.xbias.ext_d) - v(xcore.xbias.ext_1) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_vbc_ext_0v2_mv = $&margin"
set sink_vbc_ext_0v2 = $&margin
let margin = (v(xcore.vbc_ext) - v(xcore.xbias.ext_d) - abs(@m.xcore.xbias.xmcin.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_cascode_vbc_ext_0v2_mv = $&margin"
set sink_cascode_vbc_ext_0v2 = $&margin
let margin = (v(xcore.xbias.tail) - v(xcore.vbp) - abs(@m.xrep_cascode_core.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "bias_cascode_0v2_mv = $&margin"
set bias_cascode_0v2 = $&margin

* outp at 0.8 V
alter vout dc=0.8
op
let margin = (v(vdd) - v(xcore.xmatrix.xs_1_5_tail) - abs(@m.xrep_unit_core.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "unit_core_0v8_mv = $&margin"
set unit_core_0v8 = $&margin
let margin = (v(vdd) - v(xcore.xmatrix.xs_1_6_tail) - abs(@m.xrep_unit_ext.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "unit_ext_0v8_mv = $&margin"
set unit_ext_0v8 = $&margin
let margin = (v(vdd) - v(xcore.xmatrix.xs_4_4_tail1) - abs(@m.xrep_unit_binary.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "unit_binary_0v8_mv = $&margin"
set unit_binary_0v8 = $&margin
let margin = (v(xcore.xmatrix.xs_1_5_tail) - v(xcore.src_0) - abs(@m.xrep_cascode_core.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "cascode_core_0v8_mv = $&margin"
set cascode_core_0v8 = $&margin
let margin = (v(xcore.xmatrix.xs_1_6_tail) - v(xcore.src_62) - abs(@m.xrep_cascode_ext.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "cascode_ext_0v8_mv = $&margin"
set cascode_ext_0v8 = $&margin
let margin = (v(xcore.xmatrix.xs_4_4_tail8) - v(xcore.src_b8) - abs(@m.xrep_cascode_binary.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "cascode_binary_0v8_mv = $&margin"
set cascode_binary_0v8 = $&margin
let margin = (abs(@m.xcore.xswitch_0.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xswitch_0.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "switch_core_0v8_mv = $&margin"
set switch_core_0v8 = $&margin
let margin = (abs(@m.xcore.xswitch_62.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xswitch_62.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "switch_ext_0v8_mv = $&margin"
set switch_ext_0v8 = $&margin
let margin = (abs(@m.xcore.xswitch_b8.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xswitch_b8.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "switch_binary_0v8_mv = $&margin"
set switch_binary_0v8 = $&margin
let margin = (abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_reference_0v8_mv = $&margin"
set sink_reference_0v8 = $&margin
let margin = (v(xcore.xbias.vbp_d) - v(xcore.xbias.vbp_1) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_vbp_0v8_mv = $&margin"
set sink_vbp_0v8 = $&margin
let margin = (v(xcore.vbp) - v(xcore.xbias.vbp_d) - abs(@m.xcore.xbias.xmcin.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_cascode_vbp_0v8_mv = $&margin"
set sink_cascode_vbp_0v8 = $&margin
let margin = (v(xcore.xbias.core_d) - v(xcore.xbias.core_1) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_vbc_core_0v8_mv = $&margin"
set sink_vbc_core_0v8 = $&margin
let margin = (v(xcore.vbc_core) - v(xcore.xbias.core_d) - abs(@m.xcore.xbias.xmcin.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_cascode_vbc_core_0v8_mv = $&margin"
set sink_cascode_vbc_core_0v8 = $&margin
let margin = (v(xcore.xbias.ext_d) - v(xcore.xbias.ext_1) - abs(@m.xcore.xbias.xmnin1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_vbc_ext_0v8_mv = $&margin"
set sink_vbc_ext_0v8 = $&margin
let margin = (v(xcore.vbc_ext) - v(xcore.xbias.ext_d) - abs(@m.xcore.xbias.xmcin.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "sink_cascode_vbc_ext_0v8_mv = $&margin"
set sink_cascode_vbc_ext_0v8 = $&margin
let margin = (v(xcore.xbias.tail) - v(xcore.vbp) - abs(@m.xrep_cascode_core.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "bias_cascode_0v8_mv = $&margin"
set bias_cascode_0v8 = $&margin

* worst margin
let worst = $unit_core_0v2
if $unit_ext_0v2 < worst
  let worst = $unit_ext_0v2
end
if $unit_binary_0v2 < worst
  let worst = $unit_binary_0v2
end
if $cascode_core_0v2 < worst
  let worst = $cascode_core_0v2
end
if $cascode_ext_0v2 < worst
  let worst = $cascode_ext_0v2
end
if $cascode_binary_0v2 < worst
  let worst = $cascode_binary_0v2
end
if $switch_core_0v2 < worst
  let worst = $switch_core_0v2
end
if $switch_ext_0v2 < worst
  let worst = $switch_ext_0v2
end
if $switch_binary_0v2 < worst
  let worst = $switch_binary_0v2
end
if $sink_reference_0v2 < worst
  let worst = $sink_reference_0v2
end
if $sink_vbp_0v2 < worst
  let worst = $sink_vbp_0v2
end
if $sink_vbc_core_0v2 < worst
  let worst = $sink_vbc_core_0v2
end
if $sink_vbc_ext_0v2 < worst
  let worst = $sink_vbc_ext_0v2
end
if $sink_cascode_vbp_0v2 < worst
  let worst = $sink_cascode_vbp_0v2
end
if $sink_cascode_vbc_core_0v2 < worst
  let worst = $sink_cascode_vbc_core_0v2
end
if $sink_cascode_vbc_ext_0v2 < worst
  let worst = $sink_cascode_vbc_ext_0v2
end
if $bias_cascode_0v2 < worst
  let worst = $bias_cascode_0v2
end
if $unit_core_0v8 < worst
  let worst = $unit_core_0v8
end
if $unit_ext_0v8 < worst
  let worst = $unit_ext_0v8
end
if $unit_binary_0v8 < worst
  let worst = $unit_binary_0v8
end
if $cascode_core_0v8 < worst
  let worst = $cascode_core_0v8
end
if $cascode_ext_0v8 < worst
  let worst = $cascode_ext_0v8
end
if $cascode_binary_0v8 < worst
  let worst = $cascode_binary_0v8
end
if $switch_core_0v8 < worst
  let worst = $switch_core_0v8
end
if $switch_ext_0v8 < worst
  let worst = $switch_ext_0v8
end
if $switch_binary_0v8 < worst
  let worst = $switch_binary_0v8
end
if $sink_reference_0v8 < worst
  let worst = $sink_reference_0v8
end
if $sink_vbp_0v8 < worst
  let worst = $sink_vbp_0v8
end
if $sink_vbc_core_0v8 < worst
  let worst = $sink_vbc_core_0v8
end
if $sink_vbc_ext_0v8 < worst
  let worst = $sink_vbc_ext_0v8
end
if $sink_cascode_vbp_0v8 < worst
  let worst = $sink_cascode_vbp_0v8
end
if $sink_cascode_vbc_core_0v8 < worst
  let worst = $sink_cascode_vbc_core_0v8
end
if $sink_cascode_vbc_ext_0v8 < worst
  let worst = $sink_cascode_vbc_ext_0v8
end
if $bias_cascode_0v8 < worst
  let worst = $bias_cascode_0v8
end
echo "margin_mv = $&worst"
quit
.endc
.end
