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

* estimated wire loads: 300 um to the pad, 50 um between dac_bias and the array, 100 um
* elsewhere, 0.2 fF/um; lgood runs 300 um along the shifters
* The drawn array brings its own inner wiring in its extraction.
Xw_cath cath vss cparasitic c=60f
Xw_vz vz vss cparasitic c=25f
Xw_vzs vzs vss cparasitic c=20f
Xw_gate gate vss cparasitic c=20f
Xw_vrep vrep vss cparasitic c=20f
Xw_copya icopy_a vss cparasitic c=20f
Xw_copyb icopy_b vss cparasitic c=20f

* reference lines
Xw_ipdac ip_dac vss cparasitic c=20f
Xw_iprep ip_rep vss cparasitic c=20f
Xw_ipamp ip_amp vss cparasitic c=20f
Xw_ipsink ip_sink vss cparasitic c=20f
Xw_inamp in_amp vss cparasitic c=20f

* dac_bias to the array
Xw_g g vss cparasitic c=10f
Xw_gref gref vss cparasitic c=10f
Xw_dref dref vss cparasitic c=10f
Xw_d0 d0 vss cparasitic c=10f
Xw_d1 d1 vss cparasitic c=10f
Xw_d2 d2 vss cparasitic c=10f
Xw_d3 d3 vss cparasitic c=10f
Xw_d4 d4 vss cparasitic c=10f
Xw_ka0 ka0 vss cparasitic c=10f
Xw_ka1 ka1 vss cparasitic c=10f
Xw_ka2 ka2 vss cparasitic c=10f
Xw_ka3 ka3 vss cparasitic c=10f
Xw_ka4 ka4 vss cparasitic c=10f
Xw_kb0 kb0 vss cparasitic c=10f
Xw_kb1 kb1 vss cparasitic c=10f
Xw_kb2 kb2 vss cparasitic c=10f
Xw_kb3 kb3 vss cparasitic c=10f
Xw_kb4 kb4 vss cparasitic c=10f

* shifter outputs and lgood
Xw_lgood lgood vss cparasitic c=60f
Xw_lgoodb lgood_b vss cparasitic c=60f
Xw_enref en_ref vss cparasitic c=20f
Xw_enrefb en_ref_b vss cparasitic c=20f
Xw_filt filt vss cparasitic c=20f
Xw_filtb filt_b vss cparasitic c=20f
Xw_enreg en_reg vss cparasitic c=20f
Xw_enregb en_reg_b vss cparasitic c=20f
Xw_b0 b0 vss cparasitic c=20f
Xw_b1 b1 vss cparasitic c=20f
Xw_b2 b2 vss cparasitic c=20f
Xw_b3 b3 vss cparasitic c=20f
Xw_b4 b4 vss cparasitic c=20f
Xw_b0b b0_b vss cparasitic c=20f
Xw_b1b b1_b vss cparasitic c=20f
Xw_b2b b2_b vss cparasitic c=20f
Xw_b3b b3_b vss cparasitic c=20f
Xw_b4b b4_b vss cparasitic c=20f
Xw_v0 v0 vss cparasitic c=20f
Xw_v1 v1 vss cparasitic c=20f
Xw_v2 v2 vss cparasitic c=20f
Xw_v3 v3 vss cparasitic c=20f
Xw_v4 v4 vss cparasitic c=20f
Xw_v5 v5 vss cparasitic c=20f
Xw_v0b v0_b vss cparasitic c=20f
Xw_v1b v1_b vss cparasitic c=20f
Xw_v2b v2_b vss cparasitic c=20f
Xw_v3b v3_b vss cparasitic c=20f
Xw_v4b v4_b vss cparasitic c=20f
Xw_v5b v5_b vss cparasitic c=20f
.ends clibias_core
