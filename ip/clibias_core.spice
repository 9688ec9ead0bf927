* clibias_core: analog blocks, level shifters and the vddl-good detector
* vzs is the error amplifier's sense input; the level above ties it to vz.
.subckt clibias_core vdd1 vdd2 vddl vss cath vz vzs en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l

* vddl good
Xlgood vdd1 vddl vss lgood lgood_b lgood

* shifters to vdd1
Xs_ref en_ref_l en_ref en_ref_b vdd1 vddl lgood lgood_b vss lshift
Xs_filt filt_l filt filt_b vdd1 vddl lgood lgood_b vss lshift
Xs_reg en_reg_l en_reg en_reg_b vdd1 vddl lgood lgood_b vss lshift
Xs_b0 b0_l b0 b0_b vdd1 vddl lgood lgood_b vss lshift
Xs_b1 b1_l b1 b1_b vdd1 vddl lgood lgood_b vss lshift
Xs_b2 b2_l b2 b2_b vdd1 vddl lgood lgood_b vss lshift
Xs_b3 b3_l b3 b3_b vdd1 vddl lgood lgood_b vss lshift
Xs_b4 b4_l b4 b4_b vdd1 vddl lgood lgood_b vss lshift

* shifters to vdd2
Xs_v0 v0_l v0 v0_b vdd2 vddl lgood lgood_b vss lshift
Xs_v1 v1_l v1 v1_b vdd2 vddl lgood lgood_b vss lshift
Xs_v2 v2_l v2 v2_b vdd2 vddl lgood lgood_b vss lshift
Xs_v3 v3_l v3 v3_b vdd2 vddl lgood lgood_b vss lshift
Xs_v4 v4_l v4 v4_b vdd2 vddl lgood lgood_b vss lshift
Xs_v5 v5_l v5 v5_b vdd2 vddl lgood lgood_b vss lshift

* reference
Xref vdd1 vss en_ref en_ref_b ip_dac ip_rep ip_amp ip_sink in_amp ref_beta

* mirror DAC
Xbias vdd1 vss cath ip_dac en_ref en_ref_b filt filt_b b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b
+ g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 icopy_a icopy_b dac_bias
Xarray g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 vss dac_array

* replica
Xrep vdd2 vss ip_rep en_ref en_ref_b v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b
+ icopy_a icopy_b vrep en_reg_b replica

* regulator
Xamp vdd1 vdd2 vss vzs vrep gate ip_amp in_amp en_reg en_reg_b en_ref en_ref_b erramp
Xdrv vdd1 vss gate vz cath ip_sink en_reg en_reg_b en_ref en_ref_b vzdrive

* estimated wire loads: 300 um to the pad, 50 um from dac_bias to the array, 100 um elsewhere
* The drawn array brings its own gate wiring in its extraction.
Xw_cath cath vss cparasitic c=60f
Xw_vz vz vss cparasitic c=25f
Xw_vzs vzs vss cparasitic c=20f
Xw_g g vss cparasitic c=10f
Xw_gate gate vss cparasitic c=20f
Xw_vrep vrep vss cparasitic c=20f
Xw_ipdac ip_dac vss cparasitic c=20f
Xw_copya icopy_a vss cparasitic c=20f
Xw_copyb icopy_b vss cparasitic c=20f
.ends clibias_core
