clibias trims: knee and slope trims of the replica, steps and ranges from operating points
.param vlr = 0

* The halves keep floor() off the integers, which a swept node voltage only approaches.
.func bit(n, k) = floor((n + 0.5) / pow(2, k)) - 2 * floor((n + 0.5) / pow(2, k + 1))

* Trim codes by point number. Each copy current takes 59 points: the knee list (points 0 to 30),
* both trims at zero with their signs flipped (31), then the slope list (32 to 58). The lists
* hold every carry of the binary DACs and both ends.
.func knee_mag(n) = pwl(n, 0,255, 1,128, 2,127, 3,64, 4,63, 5,32, 6,31, 7,16, 8,15, 9,8, 10,7,
+ 11,4, 12,3, 13,2, 14,1, 15,0, 16,1, 17,2, 18,3, 19,4, 20,7, 21,8, 22,15, 23,16, 24,31, 25,32,
+ 26,63, 27,64, 28,127, 29,128, 30,255, 31,0, 58,0)
.func knee_pos(n) = pwl(n, 0,0, 14,0, 15,1, 30,1, 31,0, 32,1, 58,1)
.func slope_mag(n) = pwl(n, 0,0, 31,0, 32,127, 33,64, 34,63, 35,32, 36,31, 37,16, 38,15, 39,8,
+ 40,7, 41,4, 42,3, 43,2, 44,1, 45,0, 46,1, 47,2, 48,3, 49,4, 50,7, 51,8, 52,15, 53,16, 54,31,
+ 55,32, 56,63, 57,64, 58,127)
.func slope_pos(n) = pwl(n, 0,1, 30,1, 31,0, 44,0, 45,1, 58,1)
.func slot(n) = n - 59 * floor((n + 0.5) / 59)
.func dac_code(n) = 4 + 20 * floor((n + 0.5) / 59)

* Between two points every drive moves linearly, and the dc sweep takes ten steps a point.
* A whole step at once sends the switched units' sources and the idle diodes from picoamperes
* to their working current in one Newton solve, which then falls back on gmin stepping
* (at ss and -20 C, five steps a point still did so 138 times).
.func whole(x) = floor(x + 1e-6)
.func blend(x, a, b) = a + max(x - whole(x), 0) * (b - a)
.func knee_bit(x, k) = blend(x, bit(knee_mag(slot(whole(x))), k), bit(knee_mag(slot(whole(x) + 1)), k))
.func slope_bit(x, k) = blend(x, bit(slope_mag(slot(whole(x))), k), bit(slope_mag(slot(whole(x) + 1)), k))
.func knee_up(x) = blend(x, knee_pos(slot(whole(x))), knee_pos(slot(whole(x) + 1)))
.func slope_up(x) = blend(x, slope_pos(slot(whole(x))), slope_pos(slot(whole(x) + 1)))
.func copy(x) = 2.5u * blend(x, dac_code(whole(x)), dac_code(whole(x) + 1))

Vpoint point 0 0

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}

* enabled with the filters in use, lgood high
Ven en_s 0 {vdd}
Venb en_bs 0 0
Vfast fast_s 0 0
Vlg lgood_s 0 {vdd}
Ren en_s en 50
Renb en_bs en_b 50
Rfast fast_s fast 50
Rlg lgood_s lgood 50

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

* knee trim, magnitude on vddl levels and sign on vdd2 levels
Bk0 k0_s 0 V = {vddl} * knee_bit(v(point), 0)
Bk1 k1_s 0 V = {vddl} * knee_bit(v(point), 1)
Bk2 k2_s 0 V = {vddl} * knee_bit(v(point), 2)
Bk3 k3_s 0 V = {vddl} * knee_bit(v(point), 3)
Bk4 k4_s 0 V = {vddl} * knee_bit(v(point), 4)
Bk5 k5_s 0 V = {vddl} * knee_bit(v(point), 5)
Bk6 k6_s 0 V = {vddl} * knee_bit(v(point), 6)
Bk7 k7_s 0 V = {vddl} * knee_bit(v(point), 7)
Bks ks_s 0 V = {vdd2} * knee_up(v(point))
Bksb ksb_s 0 V = {vdd2} * (1 - knee_up(v(point)))
Rk0 k0_s knee0 50
Rk1 k1_s knee1 50
Rk2 k2_s knee2 50
Rk3 k3_s knee3 50
Rk4 k4_s knee4 50
Rk5 k5_s knee5 50
Rk6 k6_s knee6 50
Rk7 k7_s knee7 50
Rks ks_s knee_sign 50
Rksb ksb_s knee_sign_b 50

* slope trim, magnitude on vddl levels and sign on vdd2 levels
Bs0 s0_s 0 V = {vddl} * slope_bit(v(point), 0)
Bs1 s1_s 0 V = {vddl} * slope_bit(v(point), 1)
Bs2 s2_s 0 V = {vddl} * slope_bit(v(point), 2)
Bs3 s3_s 0 V = {vddl} * slope_bit(v(point), 3)
Bs4 s4_s 0 V = {vddl} * slope_bit(v(point), 4)
Bs5 s5_s 0 V = {vddl} * slope_bit(v(point), 5)
Bs6 s6_s 0 V = {vddl} * slope_bit(v(point), 6)
Bss ss_s 0 V = {vdd2} * slope_up(v(point))
Bssb ssb_s 0 V = {vdd2} * (1 - slope_up(v(point)))
Rs0 s0_s slope0 50
Rs1 s1_s slope1 50
Rs2 s2_s slope2 50
Rs3 s3_s slope3 50
Rs4 s4_s slope4 50
Rs5 s5_s slope5 50
Rs6 s6_s slope6 50
Rss ss_s slope_sign 50
Rssb ssb_s slope_sign_b 50

* bias from the reference's cascoded source, and the DAC copies, 1/200 of 0.5 mA a code step
Irep vdd1 ip_rep 10u
Bib icopy_b 0 I = copy(v(point))
Bia icopy_a 0 I = copy(v(point))

* amplifier's gate
Cvrep vrep 0 0.2p

Xrep vdd2 0 ip_rep en en_b v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b
+ icopy_a icopy_b vrep fast
+ lgood knee0 knee1 knee2 knee3 knee4 knee5 knee6 knee7 knee_sign knee_sign_b
+ slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope_sign slope_sign_b replica

* Steps are taken between list neighbours one code apart, and the mean steps from the ends.
* The slope trim is judged on the code-dependent part of Vlr, Vlr at code 24 less Vlr at
* code 4. The multiplier's current is read as the drop over the knee string's switches or
* segments, which are resistive.
.control
set keep = $curplot
let kstep_min = 1e9
let kstep_max = -1e9
let krange = 1e9
let sstep_min = 1e9
let sstep_max = -1e9
let srange = 1e9
let zshift = 0
let mshift = 0

foreach knee 0 60
  alterparam vlr = $knee
  reset
  dc Vpoint 0 117.05 0.1
  set run = $curplot
  if length(v(vrep)) < 1171
    echo "Error: the sweep stopped before its last point"
    quit
  end

  * list neighbours one code apart
  compose knee_carry values 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0
  compose slope_carry values 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0

  * the whole points
  let vlr_all = v(vdd2) - v(vrep)
  let drop_all = v(vdd2) - v(xrep.top)
  let vlr = vector(118)
  let drop = vector(118)
  let n = 0
  while n < 118
    let vlr[n] = vlr_all[10 * n]
    let drop[n] = drop_all[10 * n]
    let n = n + 1
  end

  foreach c 0 59
    * knee trim, code 0 at the 16th point
    let kv = vlr[$c, $c + 30]
    let up = 1000 * (kv[30] - kv[15])
    let down = 1000 * (kv[15] - kv[0])
    let steps = 1000 * (kv[1, 30] - kv[0, 29])
    let carry = knee_carry
    let low = vecmin(steps * carry + 1e9 * (1 - carry))
    let high = vecmax(steps * carry - 1e9 * (1 - carry))
    let shift = 1e6 * abs(vlr[$c + 31] - kv[15])
    let zero = kv[15]
    let code = 4 + 20 * $c / 59
    echo "knee $knee, code $&code: Vlr $&zero V, +255 adds $&up mV, -255 takes $&down mV, steps $&low to $&high mV"
    setplot $keep
    let cand = vector(4)
    let cand[0] = kstep_min
    let cand[1] = {$run}.low
    let cand[2] = {$run}.up / 255
    let cand[3] = {$run}.down / 255
    let kstep_min = vecmin(cand)
    let cand[0] = kstep_max
    let cand[1] = {$run}.high
    let kstep_max = vecmax(cand)
    let cand[1] = {$run}.up
    let cand[2] = {$run}.down
    let cand[3] = krange
    let krange = vecmin(cand[1, 3])
    let cand[0] = zshift
    let cand[1] = {$run}.shift
    let zshift = vecmax(cand[0, 1])
    setplot $run
  end

  * slope trim, code 0 at the 14th point
  let term = vlr[91, 117] - vlr[32, 58]
  let zero = term[13]
  let steps = 100 * (term[1, 26] - term[0, 25]) / zero
  let carry = slope_carry
  let low = vecmin(steps * carry + 1e9 * (1 - carry))
  let high = vecmax(steps * carry - 1e9 * (1 - carry))
  let up = 100 * (term[26] - zero) / zero
  let down = 100 * (zero - term[0]) / zero
  let shift4 = vecmax(abs(drop[32, 58] / drop[45] - 1))
  let shift24 = vecmax(abs(drop[91, 117] / drop[104] - 1))
  let term_mv = 1000 * zero
  echo "knee $knee: code-dependent part $&term_mv mV, +127 adds $&up %, -127 takes $&down %, steps $&low to $&high %"
  setplot $keep
  let cand = vector(4)
  let cand[0] = sstep_min
  let cand[1] = {$run}.low
  let cand[2] = {$run}.up / 127
  let cand[3] = {$run}.down / 127
  let sstep_min = vecmin(cand)
  let cand[0] = sstep_max
  let cand[1] = {$run}.high
  let sstep_max = vecmax(cand)
  let cand[1] = {$run}.up
  let cand[2] = {$run}.down
  let cand[3] = srange
  let srange = vecmin(cand[1, 3])
  let cand[1] = 100 * {$run}.shift4
  let cand[2] = 100 * {$run}.shift24
  let cand[3] = mshift
  let mshift = vecmax(cand[1, 3])
  destroy $run
end

echo "knee_step_min_mv = $&kstep_min"
echo "knee_step_max_mv = $&kstep_max"
echo "knee_range_mv = $&krange"
echo "slope_step_min_pct = $&sstep_min"
echo "slope_step_max_pct = $&sstep_max"
echo "slope_range_pct = $&srange"
echo "zero_shift_uv = $&zshift"
echo "mult_shift_pct = $&mshift"
.endc
.end
