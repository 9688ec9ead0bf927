clibias array: current ratios of the mirror array alone
.options method=gear reltol=1e-4

* reference branch
Iref 0 vcas 100u
Rb vcas gref 4.6k
XMrc gref vcas dref 0 sg13_hv_nmos w=24u l=0.5u ng=2
Rf gref g 400k

Xarray g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 0 dac_array

* group cascodes into the cathode level
XC0 cath0 vcas d0 0 sg13_hv_nmos w=120u l=0.5u ng=10 m=1
XC1 cath1 vcas d1 0 sg13_hv_nmos w=120u l=0.5u ng=10 m=2
XC2 cath2 vcas d2 0 sg13_hv_nmos w=120u l=0.5u ng=10 m=4
XC3 cath3 vcas d3 0 sg13_hv_nmos w=120u l=0.5u ng=10 m=8
XC4 cath4 vcas d4 0 sg13_hv_nmos w=120u l=0.5u ng=10 m=16
V0 cath0 0 1.7
V1 cath1 0 1.7
V2 cath2 0 1.7
V3 cath3 0 1.7
V4 cath4 0 1.7

* copy cascodes into PMOS diodes on vdd2, as the replica loads them
Vsup vdd2 0 {vdd2}
XKa0 copya0 vcas ka0 0 sg13_hv_nmos w=4u l=1u m=1
XKa1 copya1 vcas ka1 0 sg13_hv_nmos w=4u l=1u m=2
XKa2 copya2 vcas ka2 0 sg13_hv_nmos w=4u l=1u m=4
XKa3 copya3 vcas ka3 0 sg13_hv_nmos w=4u l=1u m=8
XKa4 copya4 vcas ka4 0 sg13_hv_nmos w=4u l=1u m=16
XKb0 copyb0 vcas kb0 0 sg13_hv_nmos w=4u l=1u m=1
XKb1 copyb1 vcas kb1 0 sg13_hv_nmos w=4u l=1u m=2
XKb2 copyb2 vcas kb2 0 sg13_hv_nmos w=4u l=1u m=4
XKb3 copyb3 vcas kb3 0 sg13_hv_nmos w=4u l=1u m=8
XKb4 copyb4 vcas kb4 0 sg13_hv_nmos w=4u l=1u m=16
XLa0 copya0 copya0 sa0 vdd2 sg13_hv_pmos w=10u l=1u m=1
XLa1 copya1 copya1 sa1 vdd2 sg13_hv_pmos w=10u l=1u m=2
XLa2 copya2 copya2 sa2 vdd2 sg13_hv_pmos w=10u l=1u m=4
XLa3 copya3 copya3 sa3 vdd2 sg13_hv_pmos w=10u l=1u m=8
XLa4 copya4 copya4 sa4 vdd2 sg13_hv_pmos w=10u l=1u m=16
XLb0 copyb0 copyb0 sb0 vdd2 sg13_hv_pmos w=10u l=1u m=1
XLb1 copyb1 copyb1 sb1 vdd2 sg13_hv_pmos w=10u l=1u m=2
XLb2 copyb2 copyb2 sb2 vdd2 sg13_hv_pmos w=10u l=1u m=4
XLb3 copyb3 copyb3 sb3 vdd2 sg13_hv_pmos w=10u l=1u m=8
XLb4 copyb4 copyb4 sb4 vdd2 sg13_hv_pmos w=10u l=1u m=16
Va0 vdd2 sa0 0
Va1 vdd2 sa1 0
Va2 vdd2 sa2 0
Va3 vdd2 sa3 0
Va4 vdd2 sa4 0
Vb0 vdd2 sb0 0
Vb1 vdd2 sb1 0
Vb2 vdd2 sb2 0
Vb3 vdd2 sb3 0
Vb4 vdd2 sb4 0

.control
op
let iref = 100u
let vdref = v(dref)
echo "vdref_v = $&vdref"
let worst = 0
let worst_copy = 200
foreach k 0 1 2 3 4
  let weight = 5 * 2^$k
  let igroup = -i(V$k)
  let err = 100 * (igroup / (weight * iref) - 1)
  let ia = i(Va$k)
  let ib = i(Vb$k)
  let copy_a = 100 * 200 * ia / igroup
  let copy_b = 100 * 200 * ib / igroup
  let vdrain = v(d$k)
  echo "vd{$k}_v = $&vdrain"
  echo "err{$k}_pct = $&err"
  echo "copy_a{$k}_pct = $&copy_a"
  echo "copy_b{$k}_pct = $&copy_b"
  if abs(err) > abs(worst)
    let worst = err
  end
  if copy_a < worst_copy
    let worst_copy = copy_a
  end
  if copy_b < worst_copy
    let worst_copy = copy_b
  end
end
echo "ratio_err_pct = $&worst"
echo "copy_min_pct = $&worst_copy"
.endc
.end
