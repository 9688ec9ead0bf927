* clibias_core: analog blocks, level shifters and the vddl-good detector
* vzs is the error amplifier's sense input; the level above ties it to vz.
.subckt clibias_core vdd1 vdd2 vddl vss cath vz vzs en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ cmp_en_l cmp_clk_l swap_l decision_l offset0_l offset1_l offset2_l offset3_l offset4_l offset5_l
+ offset_sign_l knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l knee7_l knee_sign_l
+ slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l slope_sign_l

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

* servo shifters to vdd2
* The trims' magnitude bits need none: they switch NMOS sources at vss, which 1.08 V turns
* fully on, and lgood gates them in the blocks as it holds the shifters.
Xs_cen cmp_en_l cmp_en cmp_en_b vdd2 vddl lgood lgood_b vss lshift
Xs_cclk cmp_clk_l cmp_clk cmp_clk_b vdd2 vddl lgood lgood_b vss lshift
Xs_swap swap_l swap swap_b vdd2 vddl lgood lgood_b vss lshift
Xs_osign offset_sign_l offset_sign offset_sign_b vdd2 vddl lgood lgood_b vss lshift
Xs_ksign knee_sign_l knee_sign knee_sign_b vdd2 vddl lgood lgood_b vss lshift
Xs_ssign slope_sign_l slope_sign slope_sign_b vdd2 vddl lgood lgood_b vss lshift

* reference
Xref vdd1 vss en_ref en_ref_b ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp ref_beta

* mirror DAC
Xbias vdd1 vss cath ip_dac en_ref en_ref_b filt filt_b b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b
+ g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 icopy_a icopy_b dac_bias
Xarray g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 vss dac_array

* replica
Xrep vdd2 vss ip_rep en_ref en_ref_b v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b
+ icopy_a icopy_b vrep en_reg_b lgood knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l
+ knee7_l knee_sign knee_sign_b slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l
+ slope_sign slope_sign_b replica

* regulator
Xamp vdd1 vdd2 vss vzs vrep gate ip_amp in_amp en_reg en_reg_b en_ref en_ref_b erramp
Xdrv vdd1 vss gate vz cath ip_sink en_reg en_reg_b en_ref en_ref_b vzdrive

* stray-null servo's comparator on Rt
Xcmp vdd2 vddl vss lgood ip_cmp cmp_en cmp_en_b cmp_clk cmp_clk_b swap swap_b offset0_l offset1_l
+ offset2_l offset3_l offset4_l offset5_l offset_sign offset_sign_b vz cath decision_l servo_cmp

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
Xw_ipcmp ip_cmp vss cparasitic c=20f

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
* servo lines: 100 um each from the shifters or the logic edge, and the comparator's taps
Xw_vzcmp vz vss cparasitic c=20f
Xw_cathcmp cath vss cparasitic c=20f
Xw_cmpen cmp_en vss cparasitic c=20f
Xw_cmpenb cmp_en_b vss cparasitic c=20f
Xw_cmpclk cmp_clk vss cparasitic c=20f
Xw_cmpclkb cmp_clk_b vss cparasitic c=20f
Xw_swap swap vss cparasitic c=20f
Xw_swapb swap_b vss cparasitic c=20f
Xw_offsetsign offset_sign vss cparasitic c=20f
Xw_offsetsignb offset_sign_b vss cparasitic c=20f
Xw_kneesign knee_sign vss cparasitic c=20f
Xw_kneesignb knee_sign_b vss cparasitic c=20f
Xw_slopesign slope_sign vss cparasitic c=20f
Xw_slopesignb slope_sign_b vss cparasitic c=20f
Xw_decision decision_l vss cparasitic c=20f
Xw_offset0 offset0_l vss cparasitic c=20f
Xw_offset1 offset1_l vss cparasitic c=20f
Xw_offset2 offset2_l vss cparasitic c=20f
Xw_offset3 offset3_l vss cparasitic c=20f
Xw_offset4 offset4_l vss cparasitic c=20f
Xw_offset5 offset5_l vss cparasitic c=20f
Xw_knee0 knee0_l vss cparasitic c=20f
Xw_knee1 knee1_l vss cparasitic c=20f
Xw_knee2 knee2_l vss cparasitic c=20f
Xw_knee3 knee3_l vss cparasitic c=20f
Xw_knee4 knee4_l vss cparasitic c=20f
Xw_knee5 knee5_l vss cparasitic c=20f
Xw_knee6 knee6_l vss cparasitic c=20f
Xw_knee7 knee7_l vss cparasitic c=20f
Xw_slope0 slope0_l vss cparasitic c=20f
Xw_slope1 slope1_l vss cparasitic c=20f
Xw_slope2 slope2_l vss cparasitic c=20f
Xw_slope3 slope3_l vss cparasitic c=20f
Xw_slope4 slope4_l vss cparasitic c=20f
Xw_slope5 slope5_l vss cparasitic c=20f
Xw_slope6 slope6_l vss cparasitic c=20f
.ends clibias_core
