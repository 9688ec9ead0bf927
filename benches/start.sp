clibias start: ref_beta start-up from enable and from a slow vdd1 ramp
.param ten = 0.5u tramp = 100u
* gear: trapezoidal integration leaves a slow numerical drift in the OSDI devices' currents
.options method=gear reltol=1e-4 rshunt=1e12

* ---- (a) enable step
V1 vdd1 0 {vdd}
Ven enl 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
Venb enbl 0 pulse({vdd} 0 {ten} 100p 100p 1 2)
Ren enl en 50
Renb enbl en_b 50
Vd ip_dac dd 0
XLd dd dd 0 0 sg13_hv_nmos w=10u l=1u m=5
XLr ip_rep ip_rep 0 0 sg13_hv_nmos w=10u l=1u
XLa ip_amp ip_amp 0 0 sg13_hv_nmos w=10u l=1u
XLs ip_sink ip_sink 0 0 sg13_hv_nmos w=10u l=1u
XLc ip_cmp ip_cmp 0 0 sg13_hv_nmos w=10u l=1u
V2 vdd2 0 {vdd2}
XLn in_amp in_amp vdd2 vdd2 sg13_hv_pmos w=10u l=1u
Xref vdd1 0 en en_b ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp ref_beta

* ---- (b) slow vdd1 ramp with en high
V1r vdd1r 0 pwl(0 0 {tramp} {vdd})
Renr vdd1r enr 50
Renbr 0 enbr 50
Vdr ip_dacr ddr 0
XLdr ddr ddr 0 0 sg13_hv_nmos w=10u l=1u m=5
XLrr ip_repr ip_repr 0 0 sg13_hv_nmos w=10u l=1u
XLar ip_ampr ip_ampr 0 0 sg13_hv_nmos w=10u l=1u
XLsr ip_sinkr ip_sinkr 0 0 sg13_hv_nmos w=10u l=1u
XLcr ip_cmpr ip_cmpr 0 0 sg13_hv_nmos w=10u l=1u
XLnr in_ampr in_ampr vdd2 vdd2 sg13_hv_pmos w=10u l=1u
Xrefr vdd1r 0 enr enbr ip_dacr ip_repr ip_ampr ip_sinkr in_ampr ip_cmpr ref_beta

.control
tran 1n 104u 0 2n
let ia = i(vd)
let ib = i(vdr)
let fa = ia[length(ia)-1]
let fb = ib[length(ib)-1]
* final values: 20 uA or more, else the reference did not start
let ok = (fa gt 20u) and (fb gt 20u)
let fau = fa*1e6
let fbu = fb*1e6
echo "ip_dac_a_ua = $&fau"
echo "ip_dac_b_ua = $&fbu"
if ok
  let ea = abs(ia/fa - 1)
  let eb = abs(ib/fb - 1)
  * the last time outside the band; a missing crossing (never outside) voids the run
  meas tran ta5 when ea=0.05 cross=last
  meas tran ta05 when ea=0.005 cross=last
  meas tran tb5 when eb=0.05 cross=last
  meas tran tb05 when eb=0.005 cross=last
  let xa5 = (ta5 - 0.5u)*1e6
  let xa05 = (ta05 - 0.5u)*1e6
  let xb5 = (tb5 - 100u)*1e6
  let xb05 = (tb05 - 100u)*1e6
  let xb5 = xb5 * (xb5 gt 0)
  let xb05 = xb05 * (xb05 gt 0)
  echo "t_en_us = $&xa5"
  echo "t_ramp_us = $&xb5"
  let t5 = xa5
  if xb5 gt xa5
    let t5 = xb5
  end
  let t05 = xa05
  if xb05 gt xa05
    let t05 = xb05
  end
  echo "t_start_us = $&t5"
  echo "t_start05_us = $&t05"
else
  echo "start-up failed: a final ip_dac current below 20 uA"
  echo "t_start_us = 999"
  echo "t_start05_us = 999"
end
.endc
.end
