clibias main: whole circuit woken by the sequencer, then Vdd2 stepped from 2.2 to 2.7 V
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/clibias_cosim.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/top_drive.spice
.param code = 4 vlr = 60 vknee = 1.3 tpd = 200n
* The clock stops after 2.4 us, once ready has risen: through d_cosim it reaches no analog
* node, and its edges would otherwise set the time step for the rest of the run.
.param clk_cycles = 120
* The copies' stacks leave about a hundred inner nodes floating in power-down, where this bench
* starts, and the operating point fails without a 1 Tohm shunt on every node (a few nA in all).
.options reltol = 1e-4 method = gear rshunt = 1e12
.csparam inom = {code * 0.5m}
.csparam vhalf = {vddl / 2}
.csparam tpd_s = {tpd}

V1 vdd1 0 {vdd}
V2 vdd2 0 PWL(0 2.2 8u 2.2 8.1u 2.7)
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xdut vdd1 vdd2 vddl 0 cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready clibias_cosim

* the high knee at 12 mA leaves the DAC 0.66 V at Vdd2 2.2 V
* The mirror gate g settles through its filter with about 7 us. The wake leaves it a little off
* and the step kicks it through the cascode line, so the step comes at 8 us and the current
* after it is taken 5 to 9 us later. A window whose halves differ by more than a tenth of the
* 3% limit gives no di_pct.
.control
save i(Vil) v(ready)
tran 2n 17u 0 100n
meas tran ilow avg i(Vil) from = 7u to = 8u
meas tran ilow_first avg i(Vil) from = 7u to = 7.5u
meas tran ilow_second avg i(Vil) from = 7.5u to = 8u
meas tran ihigh avg i(Vil) from = 13u to = 17u
meas tran ihigh_first avg i(Vil) from = 13u to = 15u
meas tran ihigh_second avg i(Vil) from = 15u to = 17u
let vh = vhalf
meas tran tready when v(ready) = $&vh rise = 1
let tready_us = (tready - tpd_s) * 1e6
let di = 100 * abs(ihigh - ilow) / inom
let drift_low = 200 * (ilow_second - ilow_first) / inom
let drift_high = 200 * (ihigh_second - ihigh_first) / inom
let drift = abs(drift_low)
if abs(drift_high) > drift
  let drift = abs(drift_high)
end
let err = 100 * abs(ilow - inom) / inom
let err_high = 100 * abs(ihigh - inom) / inom
if err_high > err
  let err = err_high
end
echo "ilaser at 2.2 V $&ilow A, at 2.7 V $&ihigh A, nominal $&inom A"
echo "drift_low_pct = $&drift_low"
echo "drift_high_pct = $&drift_high"
if drift > 0.3
  echo "no di_pct: the laser current still drifts $&drift % of nominal across a window"
else
  echo "di_pct = $&di"
end
echo "abs_err_pct = $&err"
echo "t_ready_us = $&tready_us"
.endc
.end
