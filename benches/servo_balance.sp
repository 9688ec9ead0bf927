clibias servo_balance: both servo trims stepped by operating points to the balance of Rt, lasers spread
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/core_drive.spice
.include $ROOT/benches/lib/nodesets.spice
.include $ROOT/benches/lib/nodesets_servo.spice
* vknee names the code's knee, which picks the nodesets; the laser itself is lknee, rs and tc.
* The core's table starts a point that the servo's own table does not hold, such as one at a
* crossing of the corners, from the nominal laser's point there.
* lasers = 0 runs one laser at each knee, the one that pulls the trims furthest from zero there;
* lasers = 1 runs all four at both knees. write_ops = 1 writes the points at zero trim and at the
* trims found as raw files, for make nodesets, leaving out any that did not converge.
.param code = 4 vlr = 0 vknee = 1.0 lknee = 1.0 rs = 20 tc = 2m lasers = 0 write_ops = 0
.param ns_temp = 1000 ns_vdd2 = {vdd2}
.options reltol = 1e-4 rshunt = 1e12
.csparam vdd2_s = {vdd2}
.csparam lasers_s = {lasers}
.csparam write_s = {write_ops}

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {lknee} rs = {rs} tc = {tc}
Xcore vdd1 vdd2 vddl 0 cath vz vz en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ cmp_en_l cmp_clk_l swap_l decision_l offset0_l offset1_l offset2_l offset3_l offset4_l offset5_l
+ offset_sign_l knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l knee7_l knee_sign_l
+ slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l slope_sign_l clibias_core

* Lasers are corners of the spread: knee 40 mV either way of the code's knee, series resistance
* 20% either way and tempco 0.5 mV/K either way, the knee pulled in where the laser would leave
* the lasers served (cathode at 0.57 V or above at 12 mA, Vz at 1.8 V or below at 2 mA).
*
* The balance is where f = V(vz) - V(cath) is zero at codes 4 and 24. The trims are solved by
* Newton steps on f, rounded to whole steps, from a Jacobian that starts from the trims' nominal
* steps (knee 0.49 mV, slope 0.43% of the 20 ohm term, seen across Rt through Rt / (Rt + rs + rd))
* and is corrected by Broyden's rule after each step. The search ends when a step leaves both
* trims where they were, or after five steps. Each operating point at a new trim setting needs
* gmin stepping, so the steps are few. Values kept across an operating point are variables,
* since each op starts a new plot.
.control
alterparam ns_temp = $temp
let tk = $temp
set tk = $&tk
let vdd2v = vdd2_s
set vdd2v = $&vdd2v
let nl = lasers_s
set all_lasers = $&nl
let wr = write_s
set write_ops = $&wr
set filetype = ascii
set worst_pct = 0
set least_m0 = 1000
set max_knee = 0
set max_slope = 0
set failed = 0

foreach knee 1.0 1.3
  if $knee = 1.0
    alterparam vlr = 0
  else
    alterparam vlr = 60
  end
  alterparam vknee = $knee

  foreach laser 1 2 3 4
    * laser corners in (knee, rs, tc): (+,+,+), (-,-,-), (+,-,+), (-,+,-)
    set run = 1
    if $all_lasers = 0
      set run = 0
      if $knee = 1.0
        if $laser = 2
          set run = 1
        end
      else
        if $laser = 1
          set run = 1
        end
      end
    end
    if $run = 1
      set dk = 0.04
      set rsl = 24
      set tcl = 2.5m
      if $laser = 2
        set dk = -0.04
        set rsl = 16
        set tcl = 1.5m
      end
      if $laser = 3
        set rsl = 16
      end
      if $laser = 4
        set dk = -0.04
        set tcl = 1.5m
      end
      let vt = 8.617e-5 * ($tk + 273.15)
      let kn = $knee + $dk
      let khi = $vdd2v - 0.57 - $rsl * 12m - 0.2 * vt * ln(2) + $tcl * ($tk - 27)
      let klo = $vdd2v - 1.8 - $rsl * 2m - 0.2 * vt * ln(1 / 3) + $tcl * ($tk - 27)
      if kn > khi
        let kn = khi
      end
      if kn < klo
        let kn = klo
      end
      set kn = $&kn
      alterparam lknee = $kn
      alterparam rs = $rsl
      alterparam tc = $tcl

      * nominal Jacobian in mV a step, rows codes 4 and 24, columns knee and slope
      let share4 = 50 / (50 + $rsl + 0.2 * vt / 2m)
      let share24 = 50 / (50 + $rsl + 0.2 * vt / 12m)
      let j11 = -0.49 * share4
      let j12 = -0.0043 * 20 * 2 * share4
      let j21 = -0.49 * share24
      let j22 = -0.0043 * 20 * 12 * share24
      set j11 = $&j11
      set j12 = $&j12
      set j21 = $&j21
      set j22 = $&j22

      * f at zero trim
      set kt = 0
      set st = 0
      foreach c 4 24
        alterparam knee_trim = 0
        alterparam slope_trim = 0
        alterparam code = $c
        reset
        set before = $curplot
        op
        if $write_ops = 1
          strcmp same $curplot $before
          if $same <> 0
            write op-t{$temp}-corner-k{$knee}-c{$c}-l{$kn}-r{$rsl}-kt{$kt}-st{$st}.raw
          end
        end
        let f = 1000 * (v(vz) - v(cath))
        let isink = @n.xcore.xdrv.xns.nsg13_hv_nmos[ids]
        let im0 = @n.xcore.xdrv.xm0.nsg13_hv_pmos[ids]
        let pct = 100 * abs(isink - im0) / ($c * 0.5m)
        let m0ma = 1000 * im0
        set p$c = $&pct
        set m$c = $&m0ma
        set f$c = $&f
      end
      set mz4 = $m4
      set mz24 = $m24
      echo "vknee $knee laser $laser (knee $kn V, $rsl ohm, $tcl V/K): f at zero trim $f4 mV at code 4, $f24 mV at code 24"

      set n = 0
      set moved = 1
      while $moved = 1
        * Newton step from the present Jacobian, rounded
        let det = $j11 * $j22 - $j12 * $j21
        let dkn = (-$f4 * $j22 + $f24 * $j12) / det
        let dsl = (-$j11 * $f24 + $j21 * $f4) / det
        let knew = floor($kt + dkn + 0.5)
        let snew = floor($st + dsl + 0.5)
        let dx1 = knew - $kt
        let dx2 = snew - $st
        set moved = 0
        if abs(dx1) + abs(dx2) > 0
          set moved = 1
          if $n >= 5
            echo "vknee $knee laser $laser: the trims still moved after five steps"
            set failed = 1
            set moved = 0
          end
        end
        if $moved = 1
          set dx1 = $&dx1
          set dx2 = $&dx2
          set kt = $&knew
          set st = $&snew
          foreach c 4 24
            alterparam knee_trim = $kt
            alterparam slope_trim = $st
            alterparam code = $c
            reset
            op
            let f = 1000 * (v(vz) - v(cath))
            let isink = @n.xcore.xdrv.xns.nsg13_hv_nmos[ids]
            let im0 = @n.xcore.xdrv.xm0.nsg13_hv_pmos[ids]
            let pct = 100 * abs(isink - im0) / ($c * 0.5m)
            let m0ma = 1000 * im0
            set p$c = $&pct
            set m$c = $&m0ma
            set g$c = $&f
          end
          * Broyden's update of the Jacobian from the step just taken, unless M0 was cut off
          * at either end of the step, where f is held by the sink and says nothing of the trims
          set clipped = 0
          if $m4 < 0.1
            set clipped = 1
          end
          if $m24 < 0.1
            set clipped = 1
          end
          if $mz4 < 0.1
            set clipped = 1
          end
          if $mz24 < 0.1
            set clipped = 1
          end
          let nn = $dx1 * $dx1 + $dx2 * $dx2
          let r1 = ($g4 - $f4) - ($j11 * $dx1 + $j12 * $dx2)
          let r2 = ($g24 - $f24) - ($j21 * $dx1 + $j22 * $dx2)
          let j11 = $j11 + r1 * $dx1 / nn
          let j12 = $j12 + r1 * $dx2 / nn
          let j21 = $j21 + r2 * $dx1 / nn
          let j22 = $j22 + r2 * $dx2 / nn
          if $clipped = 0
            set j11 = $&j11
            set j12 = $&j12
            set j21 = $&j21
            set j22 = $&j22
          end
          set mz4 = $m4
          set mz24 = $m24
          set f4 = $g4
          set f24 = $g24
          let m = $n + 1
          set n = $&m
          echo "  step $n: knee trim $kt, slope trim $st, f $f4 mV at code 4, $f24 mV at code 24"
        end
      end

      * the points at the trims found, for make nodesets
      if $write_ops = 1
        foreach c 4 24
          alterparam code = $c
          alterparam knee_trim = $kt
          alterparam slope_trim = $st
          reset
          set before = $curplot
          op
          strcmp same $curplot $before
          if $same <> 0
            write op-t{$temp}-corner-k{$knee}-c{$c}-l{$kn}-r{$rsl}-kt{$kt}-st{$st}.raw
          end
        end
      end

      * judged at the trims found: codes 4 and 24 from the last step, then code 14
      set c = 14
      alterparam code = 14
      alterparam knee_trim = $kt
      alterparam slope_trim = $st
      reset
      set before = $curplot
      op
      if $write_ops = 1
        strcmp same $curplot $before
        if $same <> 0
          write op-t{$temp}-corner-k{$knee}-c{$c}-l{$kn}-r{$rsl}-kt{$kt}-st{$st}.raw
        end
      end
      let isink = @n.xcore.xdrv.xns.nsg13_hv_nmos[ids]
      let im0 = @n.xcore.xdrv.xm0.nsg13_hv_pmos[ids]
      let pct = 100 * abs(isink - im0) / 7m
      let m0ma = 1000 * im0
      set p14 = $&pct
      set m14 = $&m0ma
      echo "vknee $knee laser $laser at knee trim $kt, slope trim $st: stray $p4, $p24 and $p14 % of the code's current at codes 4, 24 and 14, M0 $m4, $m24 and $m14 mA"
      let pv = $p4
      if $p24 > pv
        let pv = $p24
      end
      if $p14 > pv
        let pv = $p14
      end
      let mv = $m4
      if $m24 < mv
        let mv = $m24
      end
      if $m14 < mv
        let mv = $m14
      end
      if pv > $worst_pct
        set worst_pct = $&pv
      end
      if mv < $least_m0
        set least_m0 = $&mv
      end
      let ak = abs($kt)
      if ak > $max_knee
        set max_knee = $&ak
      end
      let as = abs($st)
      if as > $max_slope
        set max_slope = $&as
      end
    end
  end
end

echo "largest trims used: knee $max_knee of 255, slope $max_slope of 127"
if $failed = 1
  echo "balance_stray_pct = 1000"
else
  echo "balance_stray_pct = $worst_pct"
end
echo "balance_m0_ma = $least_m0"
.endc
.end
