* Wake-up figures of a whole-circuit bench whose instance is xdut
* settled means within 1% of the mean over the last 0.3 us
.csparam vhalf_s = {vddl / 2}
.control
save i(Vil) i(VL) v(xdut.vz) v(xdut.xcore.xrep.top) v(xdut.xcore.xrep.low) v(xdut.xcore.xref.qc)
+ v(ready)
tran 2n 5u 0 20n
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
wrdata wake.txt i(Vil) v(xdut.vz) v(ready)

* peak over final
meas tran ipeak max i(Vil)
let peak = 100 * (ipeak / ifinal - 1)

* worst error from ready on; no ready is a failure
let tready = -1
let vh = vhalf_s
meas tran tready when v(ready) = $&vh rise = 1
if tready < 0
  echo "ready never rose"
  let after = 100
else
  let ierr_after = -1
  let vzerr_after = -1
  meas tran ierr_after max ierr from = $&tready to = 5u
  meas tran vzerr_after max vzerr from = $&tready to = 5u
  let after = 100 * ierr_after
  if vzerr_after > ierr_after
    let after = 100 * vzerr_after
  end
  if ierr_after < 0
    let after = 100
  end
  if vzerr_after < 0
    let after = 100
  end
end

* npn13G2 of the replica and of the reference
let vce = v(xdut.xcore.xrep.top) - v(xdut.xcore.xrep.low)
meas tran vce_max max vce
meas tran vce_ref_max max v(xdut.xcore.xref.qc)
let vce_all = vce_max
if vce_ref_max > vce_max
  let vce_all = vce_ref_max
end

let ready_us = (tready - tpd_s) * 1e6
echo "ilaser final $&ifinal A, vz final $&vzfinal V, current settled $&ti s, vz settled $&tvz s, ready $&ready_us us after release"
echo "t_wake_us = $&t_wake"
echo "peak_pct = $&peak"
echo "ready_err_pct = $&after"
echo "vce_max_v = $&vce_max"
echo "vce_all_max_v = $&vce_all"
.endc
