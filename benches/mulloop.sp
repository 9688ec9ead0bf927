clibias mulloop: step response of the replica's Vbe multiplier, a shunt loop hung from vdd2
.param code = 4 vlr = 0 istep = 2u
.func bit(n, k) = floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1))
.options method=gear reltol=1e-4

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}

* enabled, regulator running, levels through 50 ohm as from the shifters
Ven en_s 0 {vdd}
Venb en_bs 0 0
Vfast fast_s 0 0
Ren en_s en 50
Renb en_bs en_b 50
Rfast fast_s fast 50

* knee code on vdd2 levels
Vv0 v0_s 0 {vdd2 * bit(vlr, 0)}
Vv1 v1_s 0 {vdd2 * bit(vlr, 1)}
Vv2 v2_s 0 {vdd2 * bit(vlr, 2)}
Vv3 v3_s 0 {vdd2 * bit(vlr, 3)}
Vv4 v4_s 0 {vdd2 * bit(vlr, 4)}
Vv5 v5_s 0 {vdd2 * bit(vlr, 5)}
Vv0b v0_bs 0 {vdd2 * (1 - bit(vlr, 0))}
Vv1b v1_bs 0 {vdd2 * (1 - bit(vlr, 1))}
Vv2b v2_bs 0 {vdd2 * (1 - bit(vlr, 2))}
Vv3b v3_bs 0 {vdd2 * (1 - bit(vlr, 3))}
Vv4b v4_bs 0 {vdd2 * (1 - bit(vlr, 4))}
Vv5b v5_bs 0 {vdd2 * (1 - bit(vlr, 5))}
Rv0 v0_s v0 50
Rv1 v1_s v1 50
Rv2 v2_s v2 50
Rv3 v3_s v3 50
Rv4 v4_s v4 50
Rv5 v5_s v5 50
Rv0b v0_bs v0_b 50
Rv1b v1_bs v1_b 50
Rv2b v2_bs v2_b 50
Rv3b v3_bs v3_b 50
Rv4b v4_bs v4_b 50
Rv5b v5_bs v5_b 50

* bias from the reference's cascoded source, and the DAC copies, 1/200 of 0.5 mA a code step
Irep vdd1 ip_rep 10u
Cw_rep ip_rep 0 20f
Ib icopy_b 0 {code * 2.5u}
Cw_b icopy_b 0 20f
Ia icopy_a 0 pwl(0 {code * 2.5u} 1u {code * 2.5u} 1.0001u {code * 2.5u + istep}
+ 2u {code * 2.5u + istep} 2.0001u {code * 2.5u})
Cw_a icopy_a 0 20f

* amplifier's input pair and wire
Cw_vrep vrep 0 150f

Xrep vdd2 0 ip_rep en en_b v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b
+ icopy_a icopy_b vrep fast
+ lgood 0 0 0 0 0 0 0 0 0 trimoff 0 0 0 0 0 0 0 0 trimoff replica

* servo trims at zero, vddl good
Vlg lgood 0 {vdd}
Vtoff trimoff 0 {vdd2}

* A step of the copy sunk through R_ir, about 4% of the npn's current, moves only the current
* into the emitter node low, which the multiplier must absorb. The response is read at low,
* since vrep also carries the step's own drop across R_ir.
.control
save v(xrep.low)
set worst = 0
set settled = 1
foreach knee 0 60
  alterparam vlr = $knee
  foreach c 4 24
    alterparam code = $c
    reset
    tran 10p 3u 0 100p
    foreach t0 1 2
      let t_step = $t0 * 1e-6
      let t_before = t_step - 200n
      let t_end = t_step + 1u
      let t_final = t_end - 100n
      meas tran before avg v(xrep.low) from = $&t_before to = $&t_step
      meas tran before_pp pp v(xrep.low) from = $&t_before to = $&t_step
      meas tran after avg v(xrep.low) from = $&t_final to = $&t_end
      meas tran after_pp pp v(xrep.low) from = $&t_final to = $&t_end
      meas tran highest max v(xrep.low) from = $&t_step to = $&t_end
      meas tran lowest min v(xrep.low) from = $&t_step to = $&t_end
      let step = after - before
      let peak = highest - after
      if step < 0
        let peak = after - lowest
      end
      let os = 100 * peak / abs(step)
      * a loop that rings on or drifts, or a step that did not move the loop, fails
      if (abs(step) < 0.1m) | (before_pp > 0.1 * abs(step)) | (after_pp > 0.1 * abs(step))
        set settled = 0
      end
      let step_mv = 1000 * step
      echo "knee $knee code $c, step at $t0 us: low moved $&step_mv mV, overshoot $&os %"
      if os > $worst
        set worst = $&os
      end
    end
  end
end
if $settled = 1
  echo "overshoot_pct = $worst"
else
  echo "no settled step response"
  echo "overshoot_pct = 1000"
end
.endc
.end
