clibias offset: regulator error Vz - vrep with its laser, core with static inputs
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/core_drive.spice
.include $ROOT/benches/lib/nodesets.spice
.param code = 4 vlr = 0 vknee = 1.0
* Nodesets start each operating point near its answer: ns_temp takes the run's temperature
* below, and ns_vdd2 is the Vdd2 of the run.
.param ns_temp = 1000 ns_vdd2 = {vdd2}
.options reltol = 1e-4 rshunt = 1e12

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xcore vdd1 vdd2 vddl 0 cath vz vz en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ cmp_en_l cmp_clk_l swap_l decision_l offset0_l offset1_l offset2_l offset3_l offset4_l offset5_l
+ offset_sign_l knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l knee7_l knee_sign_l
+ slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l slope_sign_l clibias_core

* the error of larger size over both knees and codes 4 and 24, with its sign
* The two codes set the ends of Vz's common mode at each knee. Code 14 lay between them in 172 of
* 180 cases and was never the worst (CI run of 90472cb, 30 samples at each corner), so it is left
* out to save a third of the bench's time.
.control
alterparam ns_temp = $temp
set worst = 0
set worst_abs = 0
foreach knee 1.0 1.3
  if $knee = 1.0
    alterparam vlr = 0
  else
    alterparam vlr = 60
  end
  alterparam vknee = $knee
  foreach c 4 24
    alterparam code = $c
    reset
    op
    let err = 1000 * (v(vz) - v(xcore.vrep))
    let err_abs = abs(err)
    let vzv = v(vz)
    let il = i(Vil)
    echo "vknee $knee code $c: vz $&vzv V, vz - vrep $&err mV, ilaser $&il A"
    if err_abs > $worst_abs
      set worst_abs = $&err_abs
      set worst = $&err
    end
  end
end
echo "vz_err_mv = $worst"
.endc
.end
