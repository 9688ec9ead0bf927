* Stray-null comparator, with filtered inputs, a PMOS preamplifier on vdd2 and a clocked latch
.subckt servo_cmp vdd2 vddl vss lgood ibias en en_b clk clk_b swap swap_b offset0 offset1 offset2
+ offset3 offset4 offset5 offset_sign offset_sign_b vz cath decision

* input filters, 0.5 us with the pair's gates
Xrz vz vz_filt vss rppd w=1u l=384u
Xcz vz_filt vss cap_cmim w=50u l=50u
Xrc cath cath_filt vss rppd w=1u l=384u
Xcc cath_filt vss cap_cmim w=50u l=50u

* swap
Xsnz vz_filt swap_b inp vss sg13_hv_nmos w=2u l=0.45u
Xspz vz_filt swap inp vdd2 sg13_hv_pmos w=2u l=0.4u
Xsnc cath_filt swap_b inn vss sg13_hv_nmos w=2u l=0.45u
Xspc cath_filt swap inn vdd2 sg13_hv_pmos w=2u l=0.4u
Xxnz vz_filt swap inn vss sg13_hv_nmos w=2u l=0.45u
Xxpz vz_filt swap_b inn vdd2 sg13_hv_pmos w=2u l=0.4u
Xxnc cath_filt swap inp vss sg13_hv_nmos w=2u l=0.45u
Xxpc cath_filt swap_b inp vdd2 sg13_hv_pmos w=2u l=0.4u

* bias, 10 uA from the reference
* Without the 1 pF on the pin, a few mismatch samples stopped ngspice with 'timestep too
* small' at this node while the latch regenerated.
Xnb ibias ibias vss vss sg13_hv_nmos w=10u l=2u
Xcib ibias vss cap_cmim w=26u l=26u
Xnboff ibias en_b vss vss sg13_hv_nmos w=1u l=0.45u
Xnm pbias ibias vss vss sg13_hv_nmos w=2u l=2u
Xpd pbias pbias vdd2 vdd2 sg13_hv_pmos w=8u l=1u
Xpoff pbias en vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u

* first stage, 8 uA a side in weak inversion
* 400 um2 a device keeps the pair's offset near 0.3 mV, and the wide, short shape leaves the
* tail just in saturation at the top common mode (vdd2 - 0.85 V) at ss and -20 C.
Xptail tail pbias vdd2 vdd2 sg13_hv_pmos w=64u l=1u ng=8
Xpa da inp tail tail sg13_hv_pmos w=400u l=1u ng=40
Xpb db inn tail tail sg13_hv_pmos w=400u l=1u ng=40
Xra da vss vss rppd w=1u l=288u
Xrb db vss vss rppd w=1u l=288u

* second and third stages, 2 uA a side
* The loads are narrow, since their own capacitance sets each stage's delay.
Xqtail tail2 pbias vdd2 vdd2 sg13_hv_pmos w=16u l=1u ng=2
Xqa ca da tail2 tail2 sg13_hv_pmos w=8u l=1u
Xqb cb db tail2 tail2 sg13_hv_pmos w=8u l=1u
Xrca ca vss vss rppd w=0.5u l=577u
Xrcb cb vss vss rppd w=0.5u l=577u
Xrtail tail3 pbias vdd2 vdd2 sg13_hv_pmos w=16u l=1u ng=2
Xra3 ea ca tail3 tail3 sg13_hv_pmos w=4u l=0.5u
Xrb3 eb cb tail3 tail3 sg13_hv_pmos w=4u l=0.5u
Xrea ea vss vss rppd w=0.5u l=577u
Xreb eb vss vss rppd w=0.5u l=577u

* trim bias, a 16-unit diode
* The units take a fixed share of the tails' current, so a step is a fixed multiple of the
* pair's n kT/q (0.045, 0.052 and 0.065 mV at ss_cold, tt and ff_hot).
Xpdac tbias pbias vdd2 vdd2 sg13_hv_pmos w=3u l=4u
Xntd tbias tbias vss vss sg13_hv_nmos w=1u l=20u m=16

* trim units, near 10 nA each
* Each switch grows with its bit, so every unit sees the same small drop.
Xu0 tsum tbias s0 vss sg13_hv_nmos w=1u l=20u m=1
Xu1 tsum tbias s1 vss sg13_hv_nmos w=1u l=20u m=2
Xu2 tsum tbias s2 vss sg13_hv_nmos w=1u l=20u m=4
Xu3 tsum tbias s3 vss sg13_hv_nmos w=1u l=20u m=8
Xu4 tsum tbias s4 vss sg13_hv_nmos w=1u l=20u m=16
Xu5 tsum tbias s5 vss sg13_hv_nmos w=1u l=20u m=32
Xw0 s0 offset0 vss vss sg13_hv_nmos w=0.6u l=0.45u m=1
Xw1 s1 offset1 vss vss sg13_hv_nmos w=0.6u l=0.45u m=2
Xw2 s2 offset2 vss vss sg13_hv_nmos w=0.6u l=0.45u m=4
Xw3 s3 offset3 vss vss sg13_hv_nmos w=0.6u l=0.45u m=8
Xw4 s4 offset4 vss vss sg13_hv_nmos w=0.6u l=0.45u m=16
Xw5 s5 offset5 vss vss sg13_hv_nmos w=0.6u l=0.45u m=32

* off without vddl, then the sign
* Sinking from db raises the threshold.
Xgood tsign lgood tsum vss sg13_hv_nmos w=1u l=0.45u
Xsgp db offset_sign tsign vss sg13_hv_nmos w=1u l=0.45u
Xsgn da offset_sign_b tsign vss sg13_hv_nmos w=1u l=0.45u

* clocked latch, PMOS input, reset while clk_b is high
* It runs from clk_b alone, and clk is not used. The weak tail and the 37 fF loads stretch
* the regeneration to a few ns, because a faster latch stalls at its balance point under
* ngspice's gear integration, which takes long steps there.
Xlen lsupply en_b vdd2 vdd2 sg13_hv_pmos w=4u l=0.4u
Xlt ltail clk_b lsupply vdd2 sg13_hv_pmos w=1u l=2u
Xla ma ea ltail ltail sg13_hv_pmos w=4u l=0.5u
Xlb mb eb ltail ltail sg13_hv_pmos w=4u l=0.5u
Xlpa oa ob ma vdd2 sg13_hv_pmos w=2u l=0.4u
Xlpb ob oa mb vdd2 sg13_hv_pmos w=2u l=0.4u
Xlna oa ob vss vss sg13_hv_nmos w=1u l=0.45u
Xlnb ob oa vss vss sg13_hv_nmos w=1u l=0.45u
Xra1 oa clk_b vss vss sg13_hv_nmos w=0.6u l=0.45u
Xrb1 ob clk_b vss vss sg13_hv_nmos w=0.6u l=0.45u
Xra2 ma clk_b vss vss sg13_hv_nmos w=0.6u l=0.45u
Xrb2 mb clk_b vss vss sg13_hv_nmos w=0.6u l=0.45u
Xcoa oa vss cap_cmim w=5u l=5u
Xcob ob vss cap_cmim w=5u l=5u

* Both outputs rise together by about 1 V before the latch splits them. The first inverters
* switch well above that, so the holding latch sees only the resolved side.
Xia1p oa_b oa vdd2 vdd2 sg13_hv_pmos w=2u l=0.4u
Xia1n oa_b oa vss vss sg13_hv_nmos w=0.3u l=2u
Xib1p ob_b ob vdd2 vdd2 sg13_hv_pmos w=2u l=0.4u
Xib1n ob_b ob vss vss sg13_hv_nmos w=0.3u l=2u
Xia2p set oa_b vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u
Xia2n set oa_b vss vss sg13_hv_nmos w=0.6u l=0.45u
Xib2p clear ob_b vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u
Xib2n clear ob_b vss vss sg13_hv_nmos w=0.6u l=0.45u

* holding latch on vddl, cleared while disabled
Xset held_b set vss vss sg13_hv_nmos w=1u l=0.45u
Xclr held clear vss vss sg13_hv_nmos w=1u l=0.45u
Xoff held en_b vss vss sg13_hv_nmos w=1u l=0.45u
Xhp held held_b vddl vddl sg13_lv_pmos w=0.3u l=0.5u
Xhn held held_b vss vss sg13_lv_nmos w=0.3u l=0.5u
Xhpb held_b held vddl vddl sg13_lv_pmos w=0.3u l=0.5u
Xhnb held_b held vss vss sg13_lv_nmos w=0.3u l=0.5u
Xop decision held_b vddl vddl sg13_lv_pmos w=0.6u l=0.13u
Xon decision held_b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends servo_cmp
