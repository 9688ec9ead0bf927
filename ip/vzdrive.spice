* Pass device, class-A sink, back-termination and decoupling at vz
.subckt vzdrive vdd1 vss gate vz cath ip_sink en en_b bias bias_b

* pass device
* 1.3 um length: the output conductance is the ripple path from vdd1 into vz above the
* loop's crossover, worst at Vdd1 2.375 V with vz at 1.78 V (7.5 mV/V at 4 MHz with 0.7 um)
Xm0 vz gate vdd1 vdd1 sg13_hv_pmos w=560u l=1.3u ng=56

* gate pre-set while disabled
* Half of M0 as a diode shares the amplifier's output sink with its second stage, so the
* gate is drawn down toward threshold (M0 up to about 0.1 mA) instead of waiting at vdd1.
* Slewing the 40 pF gate through the dead band would otherwise cost 0.2 us with the loop open.
Xpre pre pre vdd1 vdd1 sg13_hv_pmos w=280u l=1.3u ng=28
Xpsw gate en pre vdd1 sg13_hv_pmos w=4u l=0.4u

* gate held to vdd1 above the loop's crossover, 4 x 8 pF
Xcg1 gate vdd1 cap_cmim w=73u l=73u
Xcg2 gate vdd1 cap_cmim w=73u l=73u
Xcg3 gate vdd1 cap_cmim w=73u l=73u
Xcg4 gate vdd1 cap_cmim w=73u l=73u

* class-A sink, 100 x 10 uA, 0.2 V overdrive for 0.57 V at vz
Xnd ip_sink ip_sink nds vss sg13_hv_nmos w=4u l=1u
Xndsw nds bias vss vss sg13_hv_nmos w=0.9u l=0.45u  ; 1/100 of the sink switch, so the sink is 100 x ip_sink
Xns vz sg src vss sg13_hv_nmos w=4u l=1u m=100
Xnoff ip_sink bias_b vss vss sg13_hv_nmos w=1u l=0.45u
Xsoff sg bias_b vss vss sg13_hv_nmos w=1u l=0.45u

* sink switch, about 15 ohm on, soft start
* The sink's gate is biased from the reference enable, and the sink is connected by its
* source once the regulator is enabled. The 0.15 us ramp on the switch gate spreads the
* first 1 mA over about 70 ns, which the pre-set M0 follows.
Xsw src soft vss vss sg13_hv_nmos w=90u l=0.45u ng=9
Xrss en soft vss rppd w=1u l=288u
Xcss soft vss cap_cmim w=36u l=36u

* sink gate filtered, pole near 100 kHz
* The bias line carries the reference's supply ripple at a few MHz. The filter is bypassed
* until the regulator is enabled, and the small capacitor lets 10 uA charge it in time.
Xrf ip_sink sg vss rppd w=1u l=1536u
Xcb sg vss cap_cmim w=36.5u l=36.5u
Xfast ip_sink en_b sg vss sg13_hv_nmos w=2u l=0.45u

* ripple feedforward, about 18 fF
* M0 passes vdd1 ripple into vz through its output conductance and the gate's residual
* error. A small share of vdd1 on the sink gate draws the same current away above the
* loop's crossover. The share is set against the filter capacitor and the sink's gate,
* and a change of 0.5 um in side moves the worst Vz path by 1 to 2 dB.
Xcff sg vdd1 cap_cmim w=3.4u l=3.4u

* back-termination, 50 ohm
Xrt vz cath vss rppd w=20u l=3.6u

* decoupling, 6 x 7.6 pF
Xc1 vz vss cap_cmim w=71u l=71u
Xc2 vz vss cap_cmim w=71u l=71u
Xc3 vz vss cap_cmim w=71u l=71u
Xc4 vz vss cap_cmim w=71u l=71u
Xc5 vz vss cap_cmim w=71u l=71u
Xc6 vz vss cap_cmim w=71u l=71u
.ends vzdrive
