* dac_bias: reference branch, wide-swing cascode bias, gate filters, switched bit cascodes (vdd1)
.subckt dac_bias vdd1 vss cath ip_dac en en_b filt filt_b b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b
+ g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 icopy_a icopy_b

* reference branch, 1:5 of a unit
XMrc gref vcas dref vss sg13_hv_nmos w=24.0u l=0.5u ng=2  ; two cascode fingers for 100 uA
XRb vcas gref vss rppd w=2u l=35u  ; 0.46 V cascode bias at 100 uA
XRin ip_dac vcas vss rppd w=2u l=2u

* The reference branch runs at 100 uA, and en is the reference's enable, so that g and vcas
* settle before the bits switch and then recover from the cascode gates' charge within about
* 0.3 us at ss_cold. At 50 uA the recovery took over 1 us.

* mirror gate filter
* Bypassed while filt is low, through wake-up and for 0.3 us after each code change, so that
* the mirror settles fast. A group switching on or off kicks g by up to 30 mV through its
* units' gate charge, and any error left between gref and g when filt rises leaks out with
* the filter's time constant of several microseconds.
XRf gref g vss rppd w=0.5u l=770u  ; 400 kohm, pole near 24 kHz with the array's gate
XFn gref filt_b g vss sg13_hv_nmos w=2u l=0.5u
* The PMOS well sits on gref, not vdd1. Its junctions then couple no vdd1 ripple into g, and
* without body effect its charge cancels most of the NMOS's when the bypass opens.
XFp gref filt g gref sg13_hv_pmos w=4u l=0.5u

* cascode gate line filter, against the reference's ripple times Rb
* A group's cascode gates take their charge from this line, so it is bypassed with the mirror
* gate and recovers from vcas within the same 0.3 us.
XRf2 vcas vcasf vss rppd w=0.5u l=385u
XFn2 vcas filt_b vcasf vss sg13_hv_nmos w=2u l=0.5u
XFp2 vcas filt vcasf vdd1 sg13_hv_pmos w=4u l=0.5u
XCf2 vcasf vss cap_cmim w=40u l=40u  ; holds the line at code 4

* group 0, 1 unit
XTn0 vcasf b0 cg0 vss sg13_hv_nmos w=2u l=0.5u
XTp0 vcasf b0_b cg0 vdd1 sg13_hv_pmos w=4u l=0.5u
XTd0 cg0 b0_b vss vss sg13_hv_nmos w=1u l=0.5u
XC0 cath cg0 d0 vss sg13_hv_nmos w=120u l=0.5u ng=10 m=1  ; 0.2 V overdrive at 0.5 mA
XKac0 icopy_a cg0 ka0 vss sg13_hv_nmos w=4u l=1u m=1  ; copy cascodes, copies in the array
XKbc0 icopy_b cg0 kb0 vss sg13_hv_nmos w=4u l=1u m=1

* group 1, 2 units
XTn1 vcasf b1 cg1 vss sg13_hv_nmos w=2u l=0.5u
XTp1 vcasf b1_b cg1 vdd1 sg13_hv_pmos w=4u l=0.5u
XTd1 cg1 b1_b vss vss sg13_hv_nmos w=1u l=0.5u
XC1 cath cg1 d1 vss sg13_hv_nmos w=120u l=0.5u ng=10 m=2
XKac1 icopy_a cg1 ka1 vss sg13_hv_nmos w=4u l=1u m=2
XKbc1 icopy_b cg1 kb1 vss sg13_hv_nmos w=4u l=1u m=2

* group 2, 4 units
XTn2 vcasf b2 cg2 vss sg13_hv_nmos w=2u l=0.5u
XTp2 vcasf b2_b cg2 vdd1 sg13_hv_pmos w=4u l=0.5u
XTd2 cg2 b2_b vss vss sg13_hv_nmos w=1u l=0.5u
XC2 cath cg2 d2 vss sg13_hv_nmos w=120u l=0.5u ng=10 m=4
XKac2 icopy_a cg2 ka2 vss sg13_hv_nmos w=4u l=1u m=4
XKbc2 icopy_b cg2 kb2 vss sg13_hv_nmos w=4u l=1u m=4

* group 3, 8 units
XTn3 vcasf b3 cg3 vss sg13_hv_nmos w=2u l=0.5u
XTp3 vcasf b3_b cg3 vdd1 sg13_hv_pmos w=4u l=0.5u
XTd3 cg3 b3_b vss vss sg13_hv_nmos w=1u l=0.5u
XC3 cath cg3 d3 vss sg13_hv_nmos w=120u l=0.5u ng=10 m=8
XKac3 icopy_a cg3 ka3 vss sg13_hv_nmos w=4u l=1u m=8
XKbc3 icopy_b cg3 kb3 vss sg13_hv_nmos w=4u l=1u m=8

* group 4, 16 units
XTn4 vcasf b4 cg4 vss sg13_hv_nmos w=2u l=0.5u
XTp4 vcasf b4_b cg4 vdd1 sg13_hv_pmos w=4u l=0.5u
XTd4 cg4 b4_b vss vss sg13_hv_nmos w=1u l=0.5u
XC4 cath cg4 d4 vss sg13_hv_nmos w=120u l=0.5u ng=10 m=16
XKac4 icopy_a cg4 ka4 vss sg13_hv_nmos w=4u l=1u m=16
XKbc4 icopy_b cg4 kb4 vss sg13_hv_nmos w=4u l=1u m=16

* power-down clamps
XSg g en_b vss vss sg13_hv_nmos w=2u l=0.5u
XSr gref en_b vss vss sg13_hv_nmos w=2u l=0.5u
XSv vcas en_b vss vss sg13_hv_nmos w=1u l=0.5u
XSvf vcasf en_b vss vss sg13_hv_nmos w=1u l=0.5u
.ends dac_bias
