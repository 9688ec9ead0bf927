* ref_beta: beta-multiplier reference with a CTAT branch and cascoded outputs (vdd1)
.subckt ref_beta vdd1 vss en en_b ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp
* beta multiplier core, about 12.5 uA rising with temperature
XM3 m3 a vdd1 vdd1 sg13_hv_pmos w=20u l=2u  ; wide for a low Vdsat at 2.375 V and 20 uA
XM3c t b m3 vdd1 sg13_hv_pmos w=20u l=1u
XRn t q vss rppd w=1u l=115.4u
XM1 q q vss vss sg13_hv_nmos w=10u l=2u
XM4 m4 a vdd1 vdd1 sg13_hv_pmos w=20u l=2u
XM4c a b m4 vdd1 sg13_hv_pmos w=20u l=1u  ; self-biased cascode, b = a - I*Rp
* Rp keeps b high enough for M2c and M5c at 2.375 V with best-case rppd (20 uA),
* and low enough for M4 at worst-case rppd
XRp a b vss rppd w=1u l=95u
XM2c b t n2 vss sg13_hv_nmos w=10u l=1u
XM2 n2 q s2 vss sg13_hv_nmos w=10u l=2u m=4  ; 4x M1
XRs s2 vss vss rppd w=1u l=29.23u  ; sets the core current

* CTAT branch, Vbe(Q1) over Rc, about 13 uA
XM5 m5 a vdd1 vdd1 sg13_hv_pmos w=10u l=2u
XM5c c b m5 vdd1 sg13_hv_pmos w=10u l=1u  ; saturated while b > c - |Vtp|
* Q1's collector hangs from c on the diode M8, so Vce = Vbe + Vgs(M6) - Vgs(M8). Tied to c,
* Q1 would sit at 1.5 to 1.8 V and reach 2.1 V in a slow vdd1 ramp, where avalanche cancels
* its base current.
XM8 c c qc vss sg13_hv_nmos w=20u l=2u m=2  ; 2x M6 keeps Vce about 0.1 V above Vbe
XQ1 qc bq vss vss npn13G2 Nx=1
XM6 sb c bq vss sg13_hv_nmos w=20u l=2u  ; wide: low Vgs keeps c down for M5c
XRc bq vss vss rppd w=1u l=205.8u
XCc c vss cap_cmim w=10u l=10u  ; loop compensation

* half of the core current into the sum
XM7c sb t n7 vss sg13_hv_nmos w=5u l=2u
XM7 n7 q vss vss sg13_hv_nmos w=5u l=2u

* sum diode, 4 units of 5 uA, cascode gate sb = sa - I*Rps
XPs ms sa vdd1 vdd1 sg13_hv_pmos w=5u l=2u m=4
XPsc sa sb ms vdd1 sg13_hv_pmos w=5u l=1u m=4
XRps sa sb vss rppd w=1u l=62u  ; Ps and the O*1 saturated at 2.375 V; M6 below it at -20 C
* Csa and Csb hold the output gates to vdd1 at high frequency, for supply rejection.
XCsa sa vdd1 cap_cmim w=23u l=23u
XCsb sb vdd1 cap_cmim w=23u l=23u

* cascoded outputs, 5 uA a unit
* The cascodes stay narrow: their drain junctions to the vdd1 well inject supply ripple
* into the outputs at MHz, and the knee steps turn ip_rep's ripple into vrep.
XOd1 od sa vdd1 vdd1 sg13_hv_pmos w=5u l=2u m=20  ; ip_dac 100 uA
XOd2 ip_dac sb od vdd1 sg13_hv_pmos w=5u l=1u m=20
XOr1 or sa vdd1 vdd1 sg13_hv_pmos w=5u l=2u m=2
XOr2 ip_rep sb or vdd1 sg13_hv_pmos w=5u l=1u m=2
XOa1 oa sa vdd1 vdd1 sg13_hv_pmos w=5u l=2u m=2
XOa2 ip_amp sb oa vdd1 sg13_hv_pmos w=5u l=1u m=2
XOs1 os sa vdd1 vdd1 sg13_hv_pmos w=5u l=2u m=2
XOs2 ip_sink sb os vdd1 sg13_hv_pmos w=5u l=1u m=2
XOc1 oc sa vdd1 vdd1 sg13_hv_pmos w=5u l=2u m=2
XOc2 ip_cmp sb oc vdd1 sg13_hv_pmos w=5u l=1u m=2
XOn1 on sa vdd1 vdd1 sg13_hv_pmos w=5u l=2u m=2
XOn2 na sb on vdd1 sg13_hv_pmos w=5u l=1u m=2

* in_amp sink, NMOS diode with self-biased cascode
XRna na nb vss rppd w=1u l=115.4u
XNnc nb na nn vss sg13_hv_nmos w=10u l=2u
XNn nn nb vss vss sg13_hv_nmos w=10u l=2u
XNoc in_amp na no vss sg13_hv_nmos w=10u l=2u
XNo no nb vss vss sg13_hv_nmos w=10u l=2u

* power-down clamps
XSa a en vdd1 vdd1 sg13_hv_pmos w=1u l=0.5u
XSs sa en vdd1 vdd1 sg13_hv_pmos w=1u l=0.5u
XSq q en_b vss vss sg13_hv_nmos w=1u l=0.5u
XSc c en_b vss vss sg13_hv_nmos w=1u l=0.5u
XSn nb en_b vss vss sg13_hv_nmos w=1u l=0.5u

* start-up
* ST1 pulls x up while the core is off, ST3 then pulls a down, and ST2 releases x once q rises.
XST1 x en_b vdd1 vdd1 sg13_hv_pmos w=0.5u l=20u  ; weak, loses to ST2
XST2 x q vss vss sg13_hv_nmos w=4u l=1u
XST3 a x vss vss sg13_hv_nmos w=1u l=1u
XSx x en_b vss vss sg13_hv_nmos w=1u l=0.5u
.ends ref_beta
