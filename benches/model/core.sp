model comparison: laser current over Vdd2 on the transistors, extracted mirror array
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/core_drive.spice
.include $ROOT/benches/lib/nodesets.spice
.param code = 4 vlr = 0 vknee = 1.0
* Each sweep starts at Vdd2 2.2 V from the nodeset of that condition.
.param ns_temp = 1000 ns_vdd2 = 2.2
.options rshunt = 1e12

V1 vdd1 0 {vdd}
V2 vdd2 0 2.2
VL vddl 0 {vddl}
Vil vdd2 an 0
.save i(Vil)
Xlaser an cath laser vknee = {vknee}
Xcore vdd1 vdd2 vddl 0 cath vz vz en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ cmp_en_l cmp_clk_l swap_l decision_l offset0_l offset1_l offset2_l offset3_l offset4_l offset5_l
+ offset_sign_l knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l knee7_l knee_sign_l
+ slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l slope_sign_l clibias_core

.control
alterparam ns_temp = $temp
set wr_singlescale
set wr_vecnames
foreach knee 1.0 1.3
  if $knee = 1.0
    alterparam vlr = 0
  else
    alterparam vlr = 60
  end
  alterparam vknee = $knee
  foreach c 4 14 24
    alterparam code = $c
    reset
    destroy all
    dc V2 2.2 2.7 0.1
    let ilaser = i(Vil)
    wrdata core-k{$knee}-c{$c}.txt ilaser
  end
end
.endc
.end
