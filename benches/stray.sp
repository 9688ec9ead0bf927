clibias stray: M0's current once the class-A sink has taken the stray current into Vz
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

* thermal voltage and knee at the bench temperature, for the laser's forward voltage
Bvt vtn 0 V = 8.617e-5 * (temper + 273.15)
Bvk vkn 0 V = vknee - 2m * (temper - 27)

* The margin is M0's own current. The kit's ids is positive for a conducting PMOS too, from
* source to drain, so M0's ids is the current it drives into vz. The stray current through Rt
* is the sink's less M0's, and the DAC current is the laser's less the stray current.
.control
alterparam ns_temp = $temp
set worst = 1000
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
    op
    let isink = @n.xcore.xdrv.xns.nsg13_hv_nmos[ids]
    let im0 = @n.xcore.xdrv.xm0.nsg13_hv_pmos[ids]
    let stray = isink - im0
    let idac = i(Vil) - stray
    let vt = v(vtn)
    let vf = v(vkn) + 0.2 * vt * ln(idac / 6m) + 20 * idac
    let err = v(vdd2) - v(xcore.vrep) - vf
    let errmv = 1000 * err
    let strayma = 1000 * stray
    let sinkma = 1000 * isink
    let m0ma = 1000 * im0
    echo "vknee $knee code $c: replica error $&errmv mV, stray $&strayma mA, sink $&sinkma mA, M0 $&m0ma mA"
    if m0ma < $worst
      set worst = $&m0ma
    end
  end
end
echo "sink_margin_ma = $worst"
.endc
.end
