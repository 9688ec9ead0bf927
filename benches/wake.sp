clibias wake: whole circuit from power-down to its final laser current and Vz
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/clibias_cosim.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/top_drive.spice
.param code = 4 vlr = 60 vknee = 1.3 tpd = 200n
* The copies' stacks leave about a hundred inner nodes floating in power-down, where this bench
* starts, and the operating point fails without a 1 Tohm shunt on every node (a few nA in all).
.options reltol = 1e-4 method = gear rshunt = 1e12
.csparam tpd_s = {tpd}

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xdut vdd1 vdd2 vddl 0 cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready clibias_cosim

* settled means within 1% of the mean over the last 0.3 us
.control
save i(Vil) v(xdut.vz) v(xdut.xcore.xrep.top) v(xdut.xcore.xrep.low) v(ready)
tran 2n 5u
meas tran ifinal avg i(Vil) from = 4.7u to = 5u
meas tran vzfinal avg v(xdut.vz) from = 4.7u to = 5u
let ierr = abs(i(Vil) / ifinal - 1)
let vzerr = abs(v(xdut.vz) / vzfinal - 1)
meas tran ti when ierr = 0.01 cross = last
meas tran tvz when vzerr = 0.01 cross = last
let tw = ti
if tvz > ti
  let tw = tvz
end
let t_wake = (tw - tpd_s) * 1e6
let vce = v(xdut.xcore.xrep.top) - v(xdut.xcore.xrep.low)
wrdata wake.txt i(Vil) v(xdut.vz) v(ready)
meas tran vce_max max vce
echo "ilaser final $&ifinal A, vz final $&vzfinal V, current settled $&ti s, vz settled $&tvz s"
echo "t_wake_us = $&t_wake"
echo "vce_max_v = $&vce_max"
.endc
.end
