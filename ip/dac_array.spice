* dac_array: binary-weighted NMOS mirror units, reference device, replica copies and dummies
* Every unit and every copy segment is its own instance, so that each mismatches independently.
.subckt dac_array g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 vss
XREF dref gref vss vss sg13_hv_nmos w=24u l=0.6u ng=2  ; two unit fingers, 1:5 at 100 uA

* units, 0.5 mA each at 0.2 V overdrive (ff_hot)
XU0_0 d0 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU1_0 d1 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU1_1 d1 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU2_0 d2 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU2_1 d2 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU2_2 d2 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU2_3 d2 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_0 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_1 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_2 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_3 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_4 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_5 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_6 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU3_7 d3 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_0 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_1 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_2 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_3 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_4 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_5 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_6 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_7 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_8 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_9 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_10 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_11 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_12 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_13 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_14 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XU4_15 d4 g vss vss sg13_hv_nmos w=120u l=0.6u ng=10

* replica copies, 1/200 of a unit per unit of the group
* Ten series segments at the units' length, 5.6 um a finger (6 um ran 6% high from the
* narrow-width shift). The copies sit 0 to 3.4% under the units over the corners. Low is the
* safe side: the replica then sits below the laser, and M0 takes the difference, not the sink.
XKA0_0 ka0 g ka0_1 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_1 ka0_1 g ka0_2 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_2 ka0_2 g ka0_3 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_3 ka0_3 g ka0_4 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_4 ka0_4 g ka0_5 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_5 ka0_5 g ka0_6 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_6 ka0_6 g ka0_7 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_7 ka0_7 g ka0_8 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_8 ka0_8 g ka0_9 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA0_9 ka0_9 g vss vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKA1_0 ka1 g ka1_1 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_1 ka1_1 g ka1_2 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_2 ka1_2 g ka1_3 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_3 ka1_3 g ka1_4 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_4 ka1_4 g ka1_5 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_5 ka1_5 g ka1_6 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_6 ka1_6 g ka1_7 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_7 ka1_7 g ka1_8 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_8 ka1_8 g ka1_9 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA1_9 ka1_9 g vss vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKA2_0 ka2 g ka2_1 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_1 ka2_1 g ka2_2 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_2 ka2_2 g ka2_3 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_3 ka2_3 g ka2_4 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_4 ka2_4 g ka2_5 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_5 ka2_5 g ka2_6 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_6 ka2_6 g ka2_7 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_7 ka2_7 g ka2_8 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_8 ka2_8 g ka2_9 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA2_9 ka2_9 g vss vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKA3_0 ka3 g ka3_1 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_1 ka3_1 g ka3_2 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_2 ka3_2 g ka3_3 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_3 ka3_3 g ka3_4 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_4 ka3_4 g ka3_5 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_5 ka3_5 g ka3_6 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_6 ka3_6 g ka3_7 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_7 ka3_7 g ka3_8 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_8 ka3_8 g ka3_9 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA3_9 ka3_9 g vss vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKA4_0 ka4 g ka4_1 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_1 ka4_1 g ka4_2 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_2 ka4_2 g ka4_3 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_3 ka4_3 g ka4_4 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_4 ka4_4 g ka4_5 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_5 ka4_5 g ka4_6 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_6 ka4_6 g ka4_7 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_7 ka4_7 g ka4_8 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_8 ka4_8 g ka4_9 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKA4_9 ka4_9 g vss vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB0_0 kb0 g kb0_1 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_1 kb0_1 g kb0_2 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_2 kb0_2 g kb0_3 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_3 kb0_3 g kb0_4 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_4 kb0_4 g kb0_5 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_5 kb0_5 g kb0_6 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_6 kb0_6 g kb0_7 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_7 kb0_7 g kb0_8 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_8 kb0_8 g kb0_9 vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB0_9 kb0_9 g vss vss sg13_hv_nmos w=5.6u l=0.6u ng=1
XKB1_0 kb1 g kb1_1 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_1 kb1_1 g kb1_2 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_2 kb1_2 g kb1_3 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_3 kb1_3 g kb1_4 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_4 kb1_4 g kb1_5 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_5 kb1_5 g kb1_6 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_6 kb1_6 g kb1_7 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_7 kb1_7 g kb1_8 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_8 kb1_8 g kb1_9 vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB1_9 kb1_9 g vss vss sg13_hv_nmos w=11.2u l=0.6u ng=2
XKB2_0 kb2 g kb2_1 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_1 kb2_1 g kb2_2 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_2 kb2_2 g kb2_3 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_3 kb2_3 g kb2_4 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_4 kb2_4 g kb2_5 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_5 kb2_5 g kb2_6 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_6 kb2_6 g kb2_7 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_7 kb2_7 g kb2_8 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_8 kb2_8 g kb2_9 vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB2_9 kb2_9 g vss vss sg13_hv_nmos w=22.4u l=0.6u ng=4
XKB3_0 kb3 g kb3_1 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_1 kb3_1 g kb3_2 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_2 kb3_2 g kb3_3 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_3 kb3_3 g kb3_4 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_4 kb3_4 g kb3_5 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_5 kb3_5 g kb3_6 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_6 kb3_6 g kb3_7 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_7 kb3_7 g kb3_8 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_8 kb3_8 g kb3_9 vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB3_9 kb3_9 g vss vss sg13_hv_nmos w=44.8u l=0.6u ng=8
XKB4_0 kb4 g kb4_1 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_1 kb4_1 g kb4_2 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_2 kb4_2 g kb4_3 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_3 kb4_3 g kb4_4 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_4 kb4_4 g kb4_5 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_5 kb4_5 g kb4_6 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_6 kb4_6 g kb4_7 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_7 kb4_7 g kb4_8 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_8 kb4_8 g kb4_9 vss sg13_hv_nmos w=89.6u l=0.6u ng=16
XKB4_9 kb4_9 g vss vss sg13_hv_nmos w=89.6u l=0.6u ng=16

* dummies, every terminal on vss: the ring of unit cells, the reference cell's outer
* fingers and the strand under each group 0 copy
XDUM0 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM1 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM2 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM3 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM4 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM5 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM6 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM7 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM8 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM9 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM10 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM11 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM12 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM13 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM14 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM15 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM16 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM17 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM18 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM19 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM20 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM21 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM22 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM23 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM24 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM25 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM26 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM27 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM28 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM29 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM30 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM31 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM32 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM33 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM34 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUM35 vss vss vss vss sg13_hv_nmos w=120u l=0.6u ng=10
XDUMR0 vss vss vss vss sg13_hv_nmos w=48u l=0.6u ng=4
XDUMR1 vss vss vss vss sg13_hv_nmos w=48u l=0.6u ng=4
XDUMK0 vss vss vss vss sg13_hv_nmos w=56u l=0.6u ng=10
XDUMK1 vss vss vss vss sg13_hv_nmos w=56u l=0.6u ng=10
.ends dac_array
