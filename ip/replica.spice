* Laser replica: flat knee steps and a fixed Vbe multiplier hung from vdd2, plus the 20 ohm drop
.subckt replica vdd2 vss ip_rep en en_b v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b
+ icopy_a icopy_b vrep fast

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

* vrep carries no current, so this link adds no error
Xrlink icopy_a vrep vss rppd w=1u l=2u
.ends replica
