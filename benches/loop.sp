clibias loop: regulator phase margin by Tian's method, broken at the amplifier's sense input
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
Xcore vdd1 vdd2 vddl 0 cath vz vzs en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ cmp_en_l cmp_clk_l swap_l decision_l offset0_l offset1_l offset2_l offset3_l offset4_l offset5_l
+ offset_sign_l knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l knee7_l knee_sign_l
+ slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l slope_sign_l clibias_core

* probe: voltage in series from vz to the sense input, current into the sense input
Vprobe vzs vz DC 0 AC 1
Iprobe 0 vzs DC 0 AC 0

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
    alter Vprobe acmag = 1
    alter Iprobe acmag = 0
    ac dec 20 1 1g
    let v1 = v(vzs)
    let i1 = i(Vprobe)
    set vplot = $curplot
    alter Vprobe acmag = 0
    alter Iprobe acmag = 1
    ac dec 20 1 1g
    let v2 = v(vzs)
    let i2 = i(Vprobe)
    let t = -1 / (1 - 1 / (2 * ({$vplot}.i1 * v2 - {$vplot}.v1 * i2) + {$vplot}.v1 + i2))
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let tdc = tdb[0]
    let phdc = tph[0]
    * positive feedback or no crossover counts as no margin
    if (tdc > 0) & (abs(phdc) < 90)
      meas ac fc when tdb = 0 fall = last
      meas ac phc find tph at = fc
      let pm = 180 + phc
    else
      let fc = 0
      let pm = -180
    end
    echo "vknee $knee code $c: dc loop gain $&tdc dB at $&phdc deg, crossover $&fc Hz, margin $&pm deg"
    if pm < $worst
      set worst = $&pm
    end
  end
end
echo "pm_deg = $worst"
.endc
.end
