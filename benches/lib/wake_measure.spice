* Wake-up figures of a whole-circuit bench whose instance is xdut
* settled means within 1% of the mean over the last 0.3 us
.control
save i(Vil) i(VL) v(xdut.vz) v(xdut.xcore.xrep.top) v(xdut.xcore.xrep.low) v(ready)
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
