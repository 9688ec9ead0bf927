clibias servo_cmp: stray-null comparator alone, threshold, trim search and dead band
.param cm = 1.2
.param cmx = {min(cm, vdd2 - 0.85)}
.param tclk = 100n
* The relaxed tolerances keep a run near 3 s and move a threshold by less than one decision
* of the ramps. A 1 Tohm shunt on every node (1 pA at most, against 10 nA trim units) carries
* the latch's regeneration through in every mismatch sample. KLU stopped with 'timestep too
* small' at ibias at ff, -20 C and Vdd2 2.2 V.
.options method = gear reltol = 1e-3 chgtol = 1e-13 rshunt = 1e12

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vper period 0 {tclk}
Vask cm_asked 0 {cm}

* bias from the reference's cascoded output
Iib vdd1 ibias 10u
Cw_ib ibias 0 20f

* logic levels through 50 ohm
Vgood lgood_s 0 {vdd}
Ven en_s 0 {vdd2}
Venb en_bs 0 0
Vsw swap_s 0 0
Vswb swap_bs 0 {vdd2}
Vck clk_s 0 pulse(0 {vdd2} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
Vckb clk_bs 0 pulse({vdd2} 0 {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
Rgood lgood_s lgood 50
Ren en_s en 50
Renb en_bs en_b 50
Rsw swap_s swap 50
Rswb swap_bs swap_b 50
Rck clk_s clk 50
Rckb clk_bs clk_b 50

* trim code, set from the control section
Vo0 o0_s 0 0
Vo1 o1_s 0 0
Vo2 o2_s 0 0
Vo3 o3_s 0 0
Vo4 o4_s 0 0
Vo5 o5_s 0 0
Vos os_s 0 0
Vosb osb_s 0 {vdd2}
Ro0 o0_s offset0 50
Ro1 o1_s offset1 50
Ro2 o2_s offset2 50
Ro3 o3_s offset3 50
Ro4 o4_s offset4 50
Ro5 o5_s offset5 50
Ros os_s offset_sign 50
Rosb osb_s offset_sign_b 50

* inputs, common mode plus half the differential ramp each way
Vcm cm_n 0 {cmx}
Vramp ramp 0 pwl(0 0 1 0)
Ez vz_s cm_n ramp 0 0.5
Ec cath_s cm_n ramp 0 -0.5
Rz vz_s vz 50
Rc cath_s cath 50

Cdec decision 0 5f
Xcmp vdd2 vddl 0 lgood ibias en en_b clk clk_b swap swap_b offset0 offset1 offset2 offset3
+ offset4 offset5 offset_sign offset_sign_b vz cath decision servo_cmp

* The bias and preamplifier nodes start near their answers, because from zero the operating
* point needs gmin stepping and at ss the holding latch then settles midway. The first
* operating point moves them to its own values.
.param ns_ibias = 0.8 ns_pbias = {vdd2 - 0.75} ns_tbias = 0.6 ns_tail = {cmx + 0.6}
.param ns_tail2 = 1.3 ns_tail3 = 1.4 ns_first = 0.6 ns_second = 0.6 ns_third = 0.6
.nodeset v(xcmp.held) = 0 v(xcmp.held_b) = {vddl}
.nodeset v(ibias) = {ns_ibias} v(xcmp.pbias) = {ns_pbias} v(xcmp.tbias) = {ns_tbias}
.nodeset v(xcmp.tail) = {ns_tail} v(xcmp.tail2) = {ns_tail2}
.nodeset v(xcmp.da) = {ns_first} v(xcmp.db) = {ns_first} v(xcmp.ca) = {ns_second}
.nodeset v(xcmp.cb) = {ns_second} v(xcmp.tail3) = {ns_tail3} v(xcmp.ea) = {ns_third}
.nodeset v(xcmp.eb) = {ns_third}

* Thresholds are V(vz) - V(cath) in mV. The DC ones are where the second stage's outputs
* balance with the latch in reset. They give the trim's shifts, which the latch does not see.
* The clocked ones come from ramps, read at the filter outputs as each deciding clock
* period's mean. That mean equals the pins' DC level, since no DC current flows through the
* filters, and it carries none of their lag. The preamplifier's own 40 ns of delay remains,
* and it adds about 0.03 mV to the dead band at these ramp rates.
.control
save v(decision) v(xcmp.vz_filt) v(xcmp.cath_filt) v(xcmp.ca) v(xcmp.cb) i(V2) v(period)
+ v(ibias) v(xcmp.pbias) v(xcmp.tbias) v(xcmp.tail) v(xcmp.tail2) v(xcmp.da) v(xcmp.db)
+ v(xcmp.tail3) v(xcmp.ea) v(xcmp.eb)
+ v(cm_n) v(cm_asked) v(vddl) v(vdd2)

* state kept across analyses
setplot const
let tau = 0.5e-6
let half = 0
let supply = 0
let logic = 0
let tclk = 0
let dc_gain = 0
let th0 = 0
let code = 0
let magnitude = 0
let th = 0
let job = 0
let th_pos = 0
let th_neg = 0
let latch = 0
let best = 0
let step_mean = 0
let t_end = 0
let th_best = 0
let best_error = 1e3
let chosen = 0
let th_chosen = 0
let th_below = 0
let th_above = 0
let th_31 = 0
let th_32 = 0
let th_m31 = 0
let th_m32 = 0
let ended = 0
let phase = 0
let tries = 0
let center = 0
let width = 0
let count = 0
let edges = 0
let found_up = 0
let found_down = 0
let th_up = 0
let th_down = 0
let vd_last = 0
let delay = 0
let delay_worst = 0
let raw = 1e3
let raw_ok = 0
let residual = 1e3
let deadband = 1e3
let iq = 0
let ioff = 0
let swap_error = 0
setplot new

* supplies and common mode, then the nodesets from the first operating point
op
let const.half = v(vddl) / 2
let const.logic = v(vddl)
let const.supply = v(vdd2)
let const.tclk = v(period)
let cmv = v(cm_n)
let asked = v(cm_asked)
if cmv < asked
  echo "common mode clamped to Vdd2 - 0.85 = $&cmv V from $&asked V"
else
  echo "common mode $&cmv V"
end
let ns = v(ibias)
alterparam ns_ibias = $&ns
let ns = v(xcmp.pbias)
alterparam ns_pbias = $&ns
let ns = v(xcmp.tbias)
alterparam ns_tbias = $&ns
let ns = v(xcmp.tail)
alterparam ns_tail = $&ns
let ns = v(xcmp.tail2)
alterparam ns_tail2 = $&ns
let ns = (v(xcmp.da) + v(xcmp.db)) / 2
alterparam ns_first = $&ns
let ns = (v(xcmp.ca) + v(xcmp.cb)) / 2
alterparam ns_second = $&ns
let ns = v(xcmp.tail3)
alterparam ns_tail3 = $&ns
let ns = (v(xcmp.ea) + v(xcmp.eb)) / 2
alterparam ns_third = $&ns
reset

* gain and DC threshold at code 0, then the same with the inputs swapped
alter @Vramp[pwl] = [ 0 -1e-4 1 -1e-4 ]
op
let const.dc_gain = v(xcmp.ca) - v(xcmp.cb)
alter @Vramp[pwl] = [ 0 1e-4 1 1e-4 ]
op
let const.dc_gain = (v(xcmp.ca) - v(xcmp.cb) - dc_gain) / 2e-4
let const.th0 = 0.1 - 1000 * (v(xcmp.ca) - v(xcmp.cb)) / dc_gain
let volts = th0 / 1000
alter @Vramp[pwl] = [ 0 $&volts 1 $&volts ]
op
let const.th0 = th0 - 1000 * (v(xcmp.ca) - v(xcmp.cb)) / dc_gain
let volts = -th0 / 1000
alter Vsw dc = $&supply
alter Vswb dc = 0
alter @Vramp[pwl] = [ 0 $&volts 1 $&volts ]
op
let const.swap_error = 1000 * (v(xcmp.ca) - v(xcmp.cb)) / dc_gain
alter Vsw dc = 0
alter Vswb dc = $&supply

* Spent plots are dropped as the run goes. With dozens of them kept, every control line below
* runs about ten times slower.
destroy all

* Phase 0 takes the untrimmed threshold from a rising ramp, so raw_mv is met from below.
* Phase 1 takes the trimmed one from a triangle. Between them the trim code is searched at DC,
* corrected by the latch's own share.
while phase < 2
  if phase = 1
    let const.latch = raw - th0
    let const.job = 0
    while job < 12

      * 63 and -63, up to four search steps, the chosen code's neighbours, the middle carries
      if job = 0
        let const.code = 63
      end
      if job = 1
        let const.code = -63
      end
      if job > 1
        if job < 6
          let const.step_mean = (th_pos - th_neg) / 126
          let const.code = best - floor((th_best + latch) / step_mean + 0.5)
        end
      end
      if job = 6
        let const.code = chosen - 1
      end
      if job = 7
        let const.code = chosen + 1
      end
      if job = 8
        let const.code = 31
      end
      if job = 9
        let const.code = 32
      end
      if job = 10
        let const.code = -31
      end
      if job = 11
        let const.code = -32
      end
      let const.code = max(min(code, 63), -63)

      * sign and magnitude at their levels
      let const.magnitude = abs(code)
      foreach k 0 1 2 3 4 5
        let bit = floor(magnitude / 2^$k) - 2 * floor(magnitude / 2^($k + 1))
        let level = bit * logic
        alter Vo$k dc = $&level
      end
      if code > 0
        alter Vos dc = $&supply
        alter Vosb dc = 0
      else
        alter Vos dc = 0
        alter Vosb dc = $&supply
      end

      * two Newton steps from a linear guess
      let const.th = th0 + code * (th_pos - th_neg) / 126
      if job < 2
        let const.th = th0 + code * 0.05
      end
      repeat 2
        let volts = th / 1000
        alter @Vramp[pwl] = [ 0 $&volts 1 $&volts ]
        op
        let const.th = th - 1000 * (v(xcmp.ca) - v(xcmp.cb)) / dc_gain
        destroy all
      end

      if job = 0
        let const.th_pos = th
        let const.best = 0
        let const.th_best = th0
      end
      if job = 1
        let const.th_neg = th
      end
      if job > 1
        if job < 6
          if abs(th + latch) < best_error
            let const.best_error = abs(th + latch)
            let const.chosen = code
            let const.th_chosen = th
          end
          let const.best = code
          let const.th_best = th
          if floor((th + latch) / step_mean + 0.5) = 0
            let const.job = 5
          end
        end
      end
      if job = 6
        let const.th_below = th
      end
      if job = 7
        let const.th_above = th
      end
      if job = 8
        let const.th_31 = th
      end
      if job = 9
        let const.th_32 = th
      end
      if job = 10
        let const.th_m31 = th
      end
      if job = 11
        let const.th_m32 = th
      end
      let const.job = job + 1
    end

    * the chosen code, and the end of the trim if the search ran into it
    let const.code = chosen
    let const.magnitude = abs(code)
    foreach k 0 1 2 3 4 5
      let bit = floor(magnitude / 2^$k) - 2 * floor(magnitude / 2^($k + 1))
      let level = bit * logic
      alter Vo$k dc = $&level
    end
    if code > 0
      alter Vos dc = $&supply
      alter Vosb dc = 0
    else
      alter Vos dc = 0
      alter Vosb dc = $&supply
    end
    if abs(chosen) = 63
      let const.ended = 1
    end
  end

  * window around the expected threshold
  if phase = 0
    let const.center = th0
    let const.width = 0.18
    let const.count = 6
    let const.edges = 6
  else
    let const.center = th_chosen + latch - 0.03
    let const.width = 0.12
    let const.count = 7
    let const.edges = 14
  end
  let const.tries = 0
  let const.found_up = -1
  let const.found_down = -1
  if ended = 1
    let const.tries = 3
  end
  if raw_ok = 0
    if phase = 1
      let const.tries = 3
    end
  end
  while tries < 3

    * The pins lead the wanted filter output by tau times its slope, so the output ramps
    * linearly from the first clock edge. A corner 1 ns before each clock edge keeps the time
    * step short there, because ngspice can lose the breakpoint at the end of a PULSE edge
    * and then step across the whole edge.
    let slope = 2e-3 * width / ((count - 1) * tclk)
    let start = 1e-3 * (center - width) - slope * tclk / 2
    let lead = slope * tau
    let t_turn = 1
    if phase = 1
      let t_turn = tclk / 2 + (count - 0.5) * tclk
    end
    let const.t_end = tclk / 2 + edges * tclk
    let v_next = start + lead
    set corners = ( 0 $&start 1e-12 $&v_next )
    let corner = 1
    while corner < 2 * edges + 2
      let t_next = corner * tclk / 2 - 1e-9
      if corner = 2 * edges + 1
        let t_next = t_end
      end
      if t_next > t_turn
        if t_turn < t_end
          let v_next = start + slope * t_turn + lead
          let t_back = t_turn + 1e-12
          let v_back = v_next - 2 * lead
          set corners = ( $corners $&t_turn $&v_next $&t_back $&v_back )
          let t_turn = 1
        end
      end
      let v_next = start + slope * t_next + lead
      if phase = 1
        if t_next > tclk / 2 + (count - 0.5) * tclk
          let v_next = start + slope * (2 * (tclk / 2 + (count - 0.5) * tclk) - t_next) - lead
        end
      end
      set corners = ( $corners $&t_next $&v_next )
      let corner = corner + 1
    end
    alter @Vramp[pwl] = [ $corners ]
    tran $&tclk $&t_end

    * input at each edge, and the decision held before the next one
    let vdf = v(xcmp.vz_filt) - v(xcmp.cath_filt)
    let edge = 0
    while edge < edges
      let t_edge = tclk / 2 + edge * tclk
      let t_from = t_edge - tclk / 2
      let t_to = t_edge + tclk / 2
      let t_held = t_edge + tclk - 2e-9
      meas tran vd_edge avg vdf from=$&t_from to=$&t_to
      meas tran held find v(decision) at=$&t_held
      let vd_mv = 1000 * vd_edge
      if edge < count
        if found_up < 0
          if held > half
            let const.found_up = edge
            let const.th_up = (vd_mv + vd_last) / 2
          end
        end
      else
        if found_down < 0
          if held < half
            let const.found_down = edge
            let const.th_down = (vd_mv + vd_last) / 2
          end
        end
      end
      let const.vd_last = vd_mv
      let edge = edge + 1
    end
    let bracketed = 1
    if found_up < 1
      let bracketed = 0
    end
    if phase = 1
      if found_down < count + 1
        let bracketed = 0
      end
    end

    if bracketed = 1
      let const.tries = 3
      let t_edge = tclk / 2 + found_up * tclk
      let t_rise = -1
      meas tran t_rise when v(decision)=$&half rise=1 td=$&t_edge
      let const.delay = t_rise - t_edge
      if t_rise < 0
        let const.delay = 1
      end
      if phase = 0
        let const.raw = th_up
        let const.raw_ok = 1
      else
        let t_edge = tclk / 2 + found_down * tclk
        let t_fall = -1
        meas tran t_fall when v(decision)=$&half fall=1 td=$&t_edge
        if t_fall - t_edge > delay
          let const.delay = t_fall - t_edge
        end
        if t_fall < 0
          let const.delay = 1
        end
        * dead band: the threshold met from below less the one met from above
        let const.residual = (th_up + th_down) / 2
        let const.deadband = th_up - th_down
        meas tran i_clocked avg i(V2) from=$&tclk to=$&t_end
        let const.iq = -1e6 * i_clocked
      end
      if delay > delay_worst
        let const.delay_worst = delay
      end
    else
      echo "phase $&phase: no crossing within $&width mV of $&center mV, moving the window"
      if found_up = 0
        let const.center = center - 1.5 * width
      end
      if found_up < 0
        let const.center = center + 1.5 * width
      end
      if found_up > 0
        let const.center = th_up - width
        let const.width = 1.5 * width
      end
      let const.tries = tries + 1
      let const.found_up = -1
      let const.found_down = -1
    end
  end
  destroy all
  let const.phase = phase + 1
end

* current with the comparator disabled and the clock running, from a transient, without the
* shunts' own 0.2 nA
option rshunt = 1e30
alter Ven dc = 0
alter Venb dc = $&supply
tran 1n 500n
meas tran i_off avg i(V2) from = 200n to = 500n
let const.ioff = -1e9 * i_off
destroy all

* trim steps on both sides of the chosen code and at the middle carry of each sign
let step_low = th_chosen - th_below
let step_high = th_above - th_chosen
let carry_pos = th_32 - th_31
let carry_neg = th_m31 - th_m32
let step_max = max(max(step_low, step_high), max(carry_pos, carry_neg))
let step_min = min(min(step_low, step_high), min(carry_pos, carry_neg))
echo "steps: $&step_low and $&step_high mV about code $&chosen, carries $&carry_pos and $&carry_neg mV"
if step_min <= 0
  echo "trim not monotonic"
  let step_max = 1e3
end
let range_pos = th_pos - th0
let range_neg = th0 - th_neg
let range_min = min(range_pos, range_neg)
echo "range at magnitude 63: +$&range_pos mV and -$&range_neg mV"
let cover = range_neg / max(abs(raw), 1e-3)
if raw < 0
  let cover = range_pos / max(abs(raw), 1e-3)
end
if raw_ok = 0
  let cover = 0
end
if ended = 1
  echo "the search ran into the end of the trim"
  let const.residual = 1e3
  let const.deadband = 1e3
end
let delay_ns = 1e9 * delay_worst
echo "DC threshold at code 0 $&th0 mV, with the inputs swapped off by $&swap_error mV"
echo "raw_mv = $&raw"
echo "trim_code = $&chosen"
echo "residual_mv = $&residual"
echo "deadband_mv = $&deadband"
echo "step_mv = $&step_max"
echo "range_mv = $&range_min"
echo "cover = $&cover"
echo "delay_ns = $&delay_ns"
echo "iq_ua = $&iq"
echo "ioff_na = $&ioff"
.endc
.end
