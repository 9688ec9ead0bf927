* Laser replica: knee steps, Vbe multiplier and 20 ohm drop hung from vdd2, with two servo trims
.subckt replica vdd2 vss ip_rep en en_b v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b
+ icopy_a icopy_b vrep fast
+ lgood knee0 knee1 knee2 knee3 knee4 knee5 knee6 knee7 knee_sign knee_sign_b
+ slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope_sign slope_sign_b

* knee steps, 5 mV each at the 60 uA bias
* The steps carry the reference's current, whose product with an rppd resistor holds within
* about 1% over temperature, so the knee code adds no tempco of its own.
Xr5 vdd2 n5 vss rppd w=4u l=40.15u
Xr4 n5 n4 vss rppd w=4u l=20.05u
Xr3 n4 n3 vss rppd w=4u l=9.97u
Xr2 n3 n2 vss rppd w=4u l=4.94u
Xr1 n2 n1 vss rppd w=4u l=2.42u
Xr0 n1 top vss rppd w=4u l=1.15u

* bypass switches, on while the bit is low
* Each carries the whole bias, so its on resistance (about 10 ohm) must move little with vdd2.
* The segments are 10 ohm longer than their share, so a step stays 5 mV.
Xs5 vdd2 v5 n5 vdd2 sg13_hv_pmos w=800u l=0.4u ng=80
Xs4 n5 v4 n4 vdd2 sg13_hv_pmos w=800u l=0.4u ng=80
Xs3 n4 v3 n3 vdd2 sg13_hv_pmos w=800u l=0.4u ng=80
Xs2 n3 v2 n2 vdd2 sg13_hv_pmos w=800u l=0.4u ng=80
Xs1 n2 v1 n1 vdd2 sg13_hv_pmos w=800u l=0.4u ng=80
Xs0 n1 v0 top vdd2 sg13_hv_pmos w=800u l=0.4u ng=80

* multiplier, 1.000 V at 27 C falling about 1.9 mV/K
* four transistors share the bias, a low current density for the steeper tempco
Xq1 top base low vss npn13G2 Nx=10
Xq2 top base low vss npn13G2 Nx=10
Xq3 top base low vss npn13G2 Nx=10
Xq4 top base low vss npn13G2 Nx=10
Xrtop top base vss rppd w=2u l=324u
Xrbot base low vss rppd w=2u l=680u

* bias sink, 6 x 10 uA, with a self-biased cascode
* The whole bias runs through the knee steps, so 0.1% of it is 0.3 mV at the high knee.
Xrc ip_rep nbg vss rppd w=1u l=100u
Xndc nbg ip_rep nd vss sg13_hv_nmos w=20u l=1u ng=2
Xnd nd nbg vss vss sg13_hv_nmos w=20u l=4u ng=2
Xnsc low ip_rep ns vss sg13_hv_nmos w=20u l=1u ng=2 m=6
Xns ns rg vss vss sg13_hv_nmos w=20u l=4u ng=2 m=6
Xnoff ip_rep en_b vss vss sg13_hv_nmos w=1u l=0.45u

* bias gate filtered, pole near 90 kHz
* The bias line carries the reference's vdd1 ripple at 1 to 3 MHz, and the knee steps turn
* it into vrep ripple in proportion (up to 300 mV times its share). The filter is bypassed
* while fast is high, and its capacitor is kept small, so 10 uA charges it before the
* regulator is enabled. The pole is set by the resistor for that reason.
Xrg nbg rg vss rppd w=1u l=1536u
Xcb rg vss cap_cmim w=36.5u l=36.5u
Xfast nbg fastd rg vss sg13_hv_nmos w=2u l=0.45u

* bypass released over about 0.1 us
* A fast release left half the switch's channel charge on rg, which moved the knee steps' bias by
* about 1% and left a tail of 0.8 us in the laser current. Released slowly, the charge leaves
* through the diode side. A dummy switch would cancel it too, but its gate sits on vdd1 while the
* regulator runs and cost 3 dB of rejection.
Xrfd fast fastd vss rppd w=1u l=384u
Xcfd fastd vss cap_cmim w=26u l=26u

* DAC copy returned to the lower node
Xpd icopy_b icopy_b vdd2 vdd2 sg13_hv_pmos w=80u l=2u ng=8
Xpo low icopy_b vdd2 vdd2 sg13_hv_pmos w=80u l=2u ng=8

* laser series drop, 4 kohm carrying I_dac/200
Xrir low icopy_a vss rppd w=2u l=30.66u

* knee trim resistor, the link to vrep
* vrep is an amplifier gate, so Rk carries only the knee trim's current. The trim returns
* that current at icopy_a, so R_ir and the multiplier see only the mismatch.
Xrk icopy_a vrep vss rppd w=1u l=41u

* knee trim reference, about 1 uA from the filtered bias gate
* Its product with rppd is flat like the knee steps'. The NMOS is long because its drain
* follows vdd2, and a 4 um hv NMOS moves 2.5% a volt.
Xkr kmirror rg vss vss sg13_hv_nmos w=8u l=16u
Xkm kmirror kmirror vdd2 vdd2 sg13_hv_pmos w=2u l=4u
Xkmo kcasg kmirror vdd2 vdd2 sg13_hv_pmos w=2u l=4u

* cascode gate for both arrays, one diode above the unit gate
Xkc kcasg kcasg kgate vss sg13_hv_nmos w=1u l=4u

* knee unit diode, 24 units of about 42 nA
* Its two series switches stand in for those of the units, so each unit carries its share.
Xkd kgate kgate kds vss sg13_hv_nmos w=0.5u l=2u m=24
Xkdg kds lgood kdt vss sg13_hv_nmos w=0.3u l=1u m=24
Xkdb kdt lgood vss vss sg13_hv_nmos w=0.3u l=1u m=24

* knee magnitude, binary units switched at vss
* The switches are 1 um long. At 85 C the 0.45 um ones leaked 5 pA each, which moved Vlr by
* 28 uV at zero trim when the sign changed.
Xku0 kcas kgate ks0 vss sg13_hv_nmos w=0.5u l=2u m=1
Xkg0 ks0 lgood kt0 vss sg13_hv_nmos w=0.3u l=1u m=1
Xkb0 kt0 knee0 vss vss sg13_hv_nmos w=0.3u l=1u m=1
Xku1 kcas kgate ks1 vss sg13_hv_nmos w=0.5u l=2u m=2
Xkg1 ks1 lgood kt1 vss sg13_hv_nmos w=0.3u l=1u m=2
Xkb1 kt1 knee1 vss vss sg13_hv_nmos w=0.3u l=1u m=2
Xku2 kcas kgate ks2 vss sg13_hv_nmos w=0.5u l=2u m=4
Xkg2 ks2 lgood kt2 vss sg13_hv_nmos w=0.3u l=1u m=4
Xkb2 kt2 knee2 vss vss sg13_hv_nmos w=0.3u l=1u m=4
Xku3 kcas kgate ks3 vss sg13_hv_nmos w=0.5u l=2u m=8
Xkg3 ks3 lgood kt3 vss sg13_hv_nmos w=0.3u l=1u m=8
Xkb3 kt3 knee3 vss vss sg13_hv_nmos w=0.3u l=1u m=8
Xku4 kcas kgate ks4 vss sg13_hv_nmos w=0.5u l=2u m=16
Xkg4 ks4 lgood kt4 vss sg13_hv_nmos w=0.3u l=1u m=16
Xkb4 kt4 knee4 vss vss sg13_hv_nmos w=0.3u l=1u m=16
Xku5 kcas kgate ks5 vss sg13_hv_nmos w=0.5u l=2u m=32
Xkg5 ks5 lgood kt5 vss sg13_hv_nmos w=0.3u l=1u m=32
Xkb5 kt5 knee5 vss vss sg13_hv_nmos w=0.3u l=1u m=32
Xku6 kcas kgate ks6 vss sg13_hv_nmos w=0.5u l=2u m=64
Xkg6 ks6 lgood kt6 vss sg13_hv_nmos w=0.3u l=1u m=64
Xkb6 kt6 knee6 vss vss sg13_hv_nmos w=0.3u l=1u m=64
Xku7 kcas kgate ks7 vss sg13_hv_nmos w=0.5u l=2u m=128
Xkg7 ks7 lgood kt7 vss sg13_hv_nmos w=0.3u l=1u m=128
Xkb7 kt7 knee7 vss vss sg13_hv_nmos w=0.3u l=1u m=128

* knee sum, cascoded into a diode on vdd2
* Without the cascode the units' drains follow vdd2, and the 2 um units moved 11% a volt.
Xkcas ksum kcasg kcas vss sg13_hv_nmos w=10u l=1u
Xks ksum ksum vdd2 vdd2 sg13_hv_pmos w=16u l=4u ng=2

* knee sign, steering the diode's gate to one pair of outputs
* The sign switches pass a gate and carry no current. In series with the diode they dropped
* 1.2 V at ss and -20 C and starved the units.
Xksp kpos knee_sign_b ksum vdd2 sg13_hv_pmos w=1u l=0.4u
Xkup kpos knee_sign vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u
Xksn kneg knee_sign ksum vdd2 sg13_hv_pmos w=1u l=0.4u
Xkun kneg knee_sign_b vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u

* positive: into icopy_a, out of vrep
* The sinks are long, since their drains follow vdd2 and have too little room for a cascode.
Xkpa icopy_a kpos vdd2 vdd2 sg13_hv_pmos w=16u l=4u ng=2
Xkpb kposn kpos vdd2 vdd2 sg13_hv_pmos w=16u l=4u ng=2
Xkpn kposn kposn vss vss sg13_hv_nmos w=48u l=16u ng=4
Xkpo vrep kposn vss vss sg13_hv_nmos w=48u l=16u ng=4

* negative: into vrep, out of icopy_a
Xkna vrep kneg vdd2 vdd2 sg13_hv_pmos w=16u l=4u ng=2
Xknb knegn kneg vdd2 vdd2 sg13_hv_pmos w=16u l=4u ng=2
Xknn knegn knegn vss vss sg13_hv_nmos w=48u l=16u ng=4
Xkno icopy_a knegn vss vss sg13_hv_nmos w=48u l=16u ng=4

* slope trim reference, an eighth of the copy, one finger of the copy diode
Xsr sgate icopy_b vdd2 vdd2 sg13_hv_pmos w=10u l=2u

* slope unit diode, 32 units, so a unit is 1/256 of the copy
Xsd sgate sgate sds vss sg13_hv_nmos w=1u l=2u m=32
Xsdg sds lgood sdt vss sg13_hv_nmos w=1u l=1u m=32
Xsdb sdt lgood vss vss sg13_hv_nmos w=1u l=1u m=32

* slope magnitude, binary units switched at vss
Xsu0 scas sgate ss0 vss sg13_hv_nmos w=1u l=2u m=1
Xsg0 ss0 lgood st0 vss sg13_hv_nmos w=1u l=1u m=1
Xsb0 st0 slope0 vss vss sg13_hv_nmos w=1u l=1u m=1
Xsu1 scas sgate ss1 vss sg13_hv_nmos w=1u l=2u m=2
Xsg1 ss1 lgood st1 vss sg13_hv_nmos w=1u l=1u m=2
Xsb1 st1 slope1 vss vss sg13_hv_nmos w=1u l=1u m=2
Xsu2 scas sgate ss2 vss sg13_hv_nmos w=1u l=2u m=4
Xsg2 ss2 lgood st2 vss sg13_hv_nmos w=1u l=1u m=4
Xsb2 st2 slope2 vss vss sg13_hv_nmos w=1u l=1u m=4
Xsu3 scas sgate ss3 vss sg13_hv_nmos w=1u l=2u m=8
Xsg3 ss3 lgood st3 vss sg13_hv_nmos w=1u l=1u m=8
Xsb3 st3 slope3 vss vss sg13_hv_nmos w=1u l=1u m=8
Xsu4 scas sgate ss4 vss sg13_hv_nmos w=1u l=2u m=16
Xsg4 ss4 lgood st4 vss sg13_hv_nmos w=1u l=1u m=16
Xsb4 st4 slope4 vss vss sg13_hv_nmos w=1u l=1u m=16
Xsu5 scas sgate ss5 vss sg13_hv_nmos w=1u l=2u m=32
Xsg5 ss5 lgood st5 vss sg13_hv_nmos w=1u l=1u m=32
Xsb5 st5 slope5 vss vss sg13_hv_nmos w=1u l=1u m=32
Xsu6 scas sgate ss6 vss sg13_hv_nmos w=1u l=2u m=64
Xsg6 ss6 lgood st6 vss sg13_hv_nmos w=1u l=1u m=64
Xsb6 st6 slope6 vss vss sg13_hv_nmos w=1u l=1u m=64

* slope sum, cascoded into a diode on vdd2
Xscas ssum kcasg scas vss sg13_hv_nmos w=40u l=1u ng=4
Xss ssum ssum vdd2 vdd2 sg13_hv_pmos w=80u l=4u ng=8

* slope sign, as the knee's
Xssp spos slope_sign_b ssum vdd2 sg13_hv_pmos w=1u l=0.4u
Xsup spos slope_sign vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u
Xssn sneg slope_sign ssum vdd2 sg13_hv_pmos w=1u l=0.4u
Xsun sneg slope_sign_b vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u

* positive: into low, out of icopy_a
Xspa low spos vdd2 vdd2 sg13_hv_pmos w=80u l=4u ng=8
Xspb sposn spos vdd2 vdd2 sg13_hv_pmos w=80u l=4u ng=8
Xspn sposn sposn vss vss sg13_hv_nmos w=128u l=16u ng=8
Xspo icopy_a sposn vss vss sg13_hv_nmos w=128u l=16u ng=8

* negative: into icopy_a, out of low
Xsna icopy_a sneg vdd2 vdd2 sg13_hv_pmos w=80u l=4u ng=8
Xsnb snegn sneg vdd2 vdd2 sg13_hv_pmos w=80u l=4u ng=8
Xsnn snegn snegn vss vss sg13_hv_nmos w=128u l=16u ng=8
Xsno low snegn vss vss sg13_hv_nmos w=128u l=16u ng=8
.ends replica
