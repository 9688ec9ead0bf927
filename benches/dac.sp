clibias dac: mirror DAC headroom, ref_beta + dac_bias + dac_array
.param code = 4 vc = 1.7
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.options method=gear reltol=1e-4

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}

* logic: en_ref, en_mir and the bits on vdd1
Vref enrs 0 dc {vdd} pulse(0 {vdd} 0 100p 100p 1 2)
Vrefb enrbs 0 dc 0 pulse({vdd} 0 0 100p 100p 1 2)
Vmir enms 0 dc {vdd} pulse(0 {vdd} 0 100p 100p 1 2)
Vmirb enmbs 0 dc 0 pulse({vdd} 0 0 100p 100p 1 2)
Rref enrs en_ref 50
Rrefb enrbs en_ref_b 50
Rmir enms en_mir 50
Rmirb enmbs en_mir_b 50
Vflt flts 0 dc {vdd}
Vfltb fltbs 0 dc 0
Rflt flts filt 50
Rfltb fltbs filt_b 50
Vb0 b0s 0 dc {vdd*bit0}
Vb1 b1s 0 dc {vdd*bit1}
Vb2 b2s 0 dc {vdd*bit2}
Vb3 b3s 0 dc {vdd*bit3}
Vb4 b4s 0 dc {vdd*bit4}
Vb0b b0bs 0 dc {vdd*(1-bit0)}
Vb1b b1bs 0 dc {vdd*(1-bit1)}
Vb2b b2bs 0 dc {vdd*(1-bit2)}
Vb3b b3bs 0 dc {vdd*(1-bit3)}
Vb4b b4bs 0 dc {vdd*(1-bit4)}
Rb0 b0s b0 50
Rb1 b1s b1 50
Rb2 b2s b2 50
Rb3 b3s b3 50
Rb4 b4s b4 50
Rb0b b0bs b0_b 50
Rb1b b1bs b1_b 50
Rb2b b2bs b2_b 50
Rb3b b3bs b3_b 50
Rb4b b4bs b4_b 50

* the blocks
Xref vdd1 0 en_ref en_ref_b ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp ref_beta
Xbias vdd1 0 cath ip_dac en_ref en_ref_b filt filt_b b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b
+ g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 icopy_a icopy_b dac_bias
Xarray g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 0 dac_array

* consumers
XLr ip_rep ip_rep 0 0 sg13_hv_nmos w=10u l=1u
XLa ip_amp ip_amp 0 0 sg13_hv_nmos w=10u l=1u
XLs ip_sink ip_sink 0 0 sg13_hv_nmos w=10u l=1u
XLc ip_cmp ip_cmp 0 0 sg13_hv_nmos w=10u l=1u
XLn in_amp in_amp vdd2 vdd2 sg13_hv_pmos w=10u l=1u
Vca vdd2 ca 0
Vcb vdd2 cb 0
XLca icopy_a icopy_a ca vdd2 sg13_hv_pmos w=10u l=1u m=4
XLcb icopy_b icopy_b cb vdd2 sg13_hv_pmos w=10u l=1u m=4

* the DAC output
Vc cath 0 {vc}

.control
set worst = 200
set worst57 = 200
foreach c 4 14 24
  alterparam code = $c
  reset
  dc Vc 0.57 1.7 0.01
  let idac = -i(Vc)
  let n = length(idac) - 1
  let ihi = idac[n]
  let i057 = idac[0]
  meas dc i066m find idac at=0.66
  let sat = 100 * i066m / ihi
  let sat57 = 100 * i057 / ihi
  let ima = ihi * 1000
  let ica = i(Vca)
  let icb = i(Vcb)
  let ra = 100 * 200 * ica[n] / ihi
  let rb = 100 * 200 * icb[n] / ihi
  echo "i{$c}_ma = $&ima"
  echo "sat{$c}_pct = $&sat"
  echo "sat057_{$c}_pct = $&sat57"
  echo "copy_a{$c}_pct = $&ra"
  echo "copy_b{$c}_pct = $&rb"
  if sat lt $worst
    set worst = $&sat
  end
  if sat57 lt $worst57
    set worst57 = $&sat57
  end
end
echo "sat_pct = $worst"
echo "sat057_pct = $worst57"
.endc
.end
