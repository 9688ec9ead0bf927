clibias main: whole circuit woken by the sequencer, then Vdd2 stepped from 2.2 to 2.7 V
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/clibias_cosim.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/top_drive.spice
.param code = 4 vlr = 60 vknee = 1.3 tpd = 200n
* The copies' stacks leave about a hundred inner nodes floating in power-down, where this bench
* starts, and the operating point fails without a 1 Tohm shunt on every node (a few nA in all).
.options reltol = 1e-4 method = gear rshunt = 1e12
.csparam inom = {code * 0.5m}
.csparam vhalf = {vddl / 2}
.csparam tpd_s = {tpd}

V1 vdd1 0 {vdd}
V2 vdd2 0 PWL(0 2.2 5u 2.2 5.1u 2.7)
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xdut vdd1 vdd2 vddl 0 cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready clibias_cosim

* the high knee at 12 mA leaves the DAC 0.66 V at Vdd2 2.2 V
.control
save i(Vil) v(ready)
tran 2n 8u
meas tran ilow avg i(Vil) from = 4.6u to = 5u
meas tran ihigh avg i(Vil) from = 7.6u to = 8u
let vh = vhalf
meas tran tready when v(ready) = $&vh rise = 1
let tready_us = (tready - tpd_s) * 1e6
let di = 100 * abs(ihigh - ilow) / inom
let err = 100 * abs(ilow - inom) / inom
let err_high = 100 * abs(ihigh - inom) / inom
if err_high > err
  let err = err_high
end
echo "ilaser at 2.2 V $&ilow A, at 2.7 V $&ihigh A, nominal $&inom A"
echo "di_pct = $&di"
echo "abs_err_pct = $&err"
echo "t_ready_us = $&tready_us"
.endc
.end
