clibias refloop: step response of the reference's CTAT loop (Q1, M6 and Rc, Cc at node c)
.param istep = 0.4u
* gear: trapezoidal integration leaves a slow numerical drift in the OSDI devices' currents
.options method=gear reltol=1e-4 rshunt=1e12

* supplies and enable, the reference started from power-down
V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
Ven enl 0 pwl(0 0 100n 0 100.1n {vdd})
Venb enbl 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Ren enl en 50
Renb enbl en_b 50

* loads as the real consumers
Vd ip_dac dd 0
XLd dd dd 0 0 sg13_hv_nmos w=10u l=1u m=5
XLr ip_rep ip_rep 0 0 sg13_hv_nmos w=10u l=1u
XLa ip_amp ip_amp 0 0 sg13_hv_nmos w=10u l=1u
XLs ip_sink ip_sink 0 0 sg13_hv_nmos w=10u l=1u
XLc ip_cmp ip_cmp 0 0 sg13_hv_nmos w=10u l=1u
XLn in_amp in_amp vdd2 vdd2 sg13_hv_pmos w=10u l=1u
Xref vdd1 0 en en_b ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp ref_beta

* Step into the loop's compensated node, up at 3 us and back at 4 us. ngspice joins a
* top-level node named xref.c to node c inside Xref, so the bench relies on that inner name.
Istep 0 xref.c pwl(0 0 3u 0 3.0001u {istep} 4u {istep} 4.0001u 0)

* The response is read at Q1's base, where the loop is second order and carries no zero.
.control
save v(xref.bq) i(Vd)
tran 10p 5u 0 50p
set worst = 0
set settled = 1
foreach t0 3 4
  let t_step = $t0 * 1e-6
  let t_before = t_step - 200n
  let t_end = t_step + 1u
  let t_final = t_end - 100n
  meas tran before avg v(xref.bq) from = $&t_before to = $&t_step
  meas tran before_pp pp v(xref.bq) from = $&t_before to = $&t_step
  meas tran after avg v(xref.bq) from = $&t_final to = $&t_end
  meas tran after_pp pp v(xref.bq) from = $&t_final to = $&t_end
  meas tran highest max v(xref.bq) from = $&t_step to = $&t_end
  meas tran lowest min v(xref.bq) from = $&t_step to = $&t_end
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
  echo "step at $t0 us: bq moved $&step_mv mV, overshoot $&os %"
  if os > $worst
    set worst = $&os
  end
end

* a reference that did not start has no loop to judge
meas tran ip_dac avg i(Vd) from = 2.8u to = 3u
let ip_dac_ua = 1e6 * ip_dac
echo "ip_dac_ua = $&ip_dac_ua"
if ip_dac < 20u
  set settled = 0
end
if $settled = 1
  echo "overshoot_pct = $worst"
else
  echo "no settled step response"
  echo "overshoot_pct = 1000"
end
.endc
.end
