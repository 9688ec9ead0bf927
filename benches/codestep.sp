clibias codestep: laser current through code changes while ready, core with static enables
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/nodesets.spice
.param vknee = 1.3 vlr = {floor((vknee - 1) / 5m + 0.5)} code = 4
.param ns_temp = 1000 ns_vdd2 = {vdd2}
.options reltol = 1e-4 method = gear rshunt = 1e12
.func bit(n, k) = floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1))

* code schedule: 4, then 24 at t1, 4 at t2, 15 at t3 (not judged), 16 at t4, 15 at t5
.param t1 = 0.2u t2 = 1.5u t3 = 2.8u t4 = 4.1u t5 = 5.4u tend = 6.7u tedge = 100p
.csparam t1_s = {t1}
.csparam t2_s = {t2}
.csparam t3_s = {t3}
.csparam t4_s = {t4}
.csparam t5_s = {t5}
.csparam tend_s = {tend}

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xcore vdd1 vdd2 vddl 0 cath vz vz en_l filt_l en_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ 0 0 0 decision_l 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clibias_core

* enables and knee code, static
Ven en_s 0 {vddl}
Ren en_s en_l 50

* mirror-gate filter bypassed for 0.3 us from each step, as the sequencer does
.param thold = 0.3u
Vfu fu 0 PWL(0 1 {t1} 1 {t1 + tedge} 0 {t1 + thold} 0 {t1 + thold + tedge} 1
+ {t2} 1 {t2 + tedge} 0 {t2 + thold} 0 {t2 + thold + tedge} 1
+ {t3} 1 {t3 + tedge} 0 {t3 + thold} 0 {t3 + thold + tedge} 1
+ {t4} 1 {t4 + tedge} 0 {t4 + thold} 0 {t4 + thold + tedge} 1
+ {t5} 1 {t5 + tedge} 0 {t5 + thold} 0 {t5 + thold + tedge} 1)
Bfs fs 0 V = v(fu) * v(vddl)
Rfs fs filt_l 50
Vv0 v0_s 0 {vddl * bit(vlr, 0)}
Vv1 v1_s 0 {vddl * bit(vlr, 1)}
Vv2 v2_s 0 {vddl * bit(vlr, 2)}
Vv3 v3_s 0 {vddl * bit(vlr, 3)}
Vv4 v4_s 0 {vddl * bit(vlr, 4)}
Vv5 v5_s 0 {vddl * bit(vlr, 5)}
Rv0 v0_s v0_l 50
Rv1 v1_s v1_l 50
Rv2 v2_s v2_l 50
Rv3 v3_s v3_l 50
Rv4 v4_s v4_l 50
Rv5 v5_s v5_l 50

* DAC bits through 50 ohm with 100 ps edges
.subckt codebit out vddl k=0
.param b0 = {bit(4, k)} b1 = {bit(24, k)} b2 = {bit(4, k)} b3 = {bit(15, k)} b4 = {bit(16, k)}
+ b5 = {bit(15, k)}
Vu u 0 PWL(0 {b0} {t1} {b0} {t1 + tedge} {b1} {t2} {b1} {t2 + tedge} {b2} {t3} {b2}
+ {t3 + tedge} {b3} {t4} {b3} {t4 + tedge} {b4} {t5} {b4} {t5 + tedge} {b5})
Bs s 0 V = v(u) * v(vddl)
Rs s out 50
.ends codebit
Xb0 b0_l vddl codebit k = 0
Xb1 b1_l vddl codebit k = 1
Xb2 b2_l vddl codebit k = 2
Xb3 b3_l vddl codebit k = 3
Xb4 b4_l vddl codebit k = 4

* Each judged step: the two codes' currents are the means over the 0.1 us before the step and
* the 0.1 us before the next one, the excursion is how far the laser current leaves the span
* between them (share of the larger), and the settling time is the last time it is more than
* 1% from the second.
.control
alterparam ns_temp = $temp
reset
save i(Vil)
tran 2n $&tend_s
set exc_worst = 0
set settle_worst = 0
foreach step 1 2 4 5
  if $step = 1
    let ts = t1_s
    let te = t2_s
    set name = "4 to 24"
  end
  if $step = 2
    let ts = t2_s
    let te = t3_s
    set name = "24 to 4"
  end
  if $step = 4
    let ts = t4_s
    let te = t5_s
    set name = "15 to 16"
  end
  if $step = 5
    let ts = t5_s
    let te = tend_s
    set name = "16 to 15"
  end
  let tb = ts - 0.1u
  let ta = te - 0.1u
  meas tran ibefore avg i(Vil) from = $&tb to = $&ts
  meas tran iafter avg i(Vil) from = $&ta to = $&te
  meas tran imax max i(Vil) from = $&ts to = $&te
  meas tran imin min i(Vil) from = $&ts to = $&te
  let hi = ibefore
  let lo = iafter
  if iafter > ibefore
    let hi = iafter
    let lo = ibefore
  end
  let over = 100 * (imax - hi) / hi
  let under = 100 * (lo - imin) / hi
  let exc = 0
  if over > exc
    let exc = over
  end
  if under > exc
    let exc = under
  end
  * the last time the current is 1% from the second code's; no crossing is no settling
  let err = abs(i(Vil) / iafter - 1) - 0.01
  let tlast = -1
  meas tran tlast when err = 0 cross = last from = $&ts to = $&ta
  if tlast < ts
    echo "code step $name: the current never came within 1% of its final value"
    let settle = 1000
  else
    let settle = (tlast - ts) * 1e6
  end
  let ib_ma = 1e3 * ibefore
  let ia_ma = 1e3 * iafter
  let imx_ma = 1e3 * imax
  let imn_ma = 1e3 * imin
  echo "code step $name: $&ib_ma to $&ia_ma mA, between $&imn_ma and $&imx_ma mA, excursion $&exc %, settled to 1% after $&settle us"
  if exc > $exc_worst
    set exc_worst = $&exc
  end
  if settle > $settle_worst
    set settle_worst = $&settle
  end
end
echo "excursion_pct = $exc_worst"
echo "settle_us = $settle_worst"
.endc
.end
