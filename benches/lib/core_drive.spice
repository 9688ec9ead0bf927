* Static 1.2 V drive of clibias_core: every enable high, DAC code and knee code from .param code and vlr
.func bit(n, k) = floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1))

Ven en_s 0 {vddl}
Ren_ref en_s en_ref_l 50
Rfilt en_s filt_l 50
Ren_reg en_s en_reg_l 50

Vb0 b0_s 0 {vddl * bit(code, 0)}
Vb1 b1_s 0 {vddl * bit(code, 1)}
Vb2 b2_s 0 {vddl * bit(code, 2)}
Vb3 b3_s 0 {vddl * bit(code, 3)}
Vb4 b4_s 0 {vddl * bit(code, 4)}
Rb0 b0_s b0_l 50
Rb1 b1_s b1_l 50
Rb2 b2_s b2_l 50
Rb3 b3_s b3_l 50
Rb4 b4_s b4_l 50

Vv0 v0_s 0 {vddl * bit(vlr, 0)}
Vv1 v1_s 0 {vddl * bit(vlr, 1)}
Vv2 v2_s 0 {vddl * bit(vlr, 2)}
Vv3 v3_s 0 {vddl * bit(vlr, 3)}
Vv4 v4_s 0 {vddl * bit(vlr, 4)}
Vv5 v5_s 0 {vddl * bit(vlr, 5)}
Rv0 v0_s v0_l 50
Rv1 v1_s v1_l 50
Rv2 v2_s v2_l 50
Rv3 v3_s v3_l 50
Rv4 v4_s v4_l 50
Rv5 v5_s v5_l 50

* servo: comparator off and its offset trim at zero; the replica's trims from knee_trim and
* slope_trim, signed, zero by default
.param knee_trim = 0 slope_trim = 0
Vsv_off sv_off 0 0
Rcmpen sv_off cmp_en_l 50
Rcmpclk sv_off cmp_clk_l 50
Rswap sv_off swap_l 50
Roffset0 sv_off offset0_l 50
Roffset1 sv_off offset1_l 50
Roffset2 sv_off offset2_l 50
Roffset3 sv_off offset3_l 50
Roffset4 sv_off offset4_l 50
Roffset5 sv_off offset5_l 50
Roffsetsign sv_off offset_sign_l 50
Vk0 k0_s 0 {vddl * bit(abs(knee_trim), 0)}
Rk0 k0_s knee0_l 50
Vk1 k1_s 0 {vddl * bit(abs(knee_trim), 1)}
Rk1 k1_s knee1_l 50
Vk2 k2_s 0 {vddl * bit(abs(knee_trim), 2)}
Rk2 k2_s knee2_l 50
Vk3 k3_s 0 {vddl * bit(abs(knee_trim), 3)}
Rk3 k3_s knee3_l 50
Vk4 k4_s 0 {vddl * bit(abs(knee_trim), 4)}
Rk4 k4_s knee4_l 50
Vk5 k5_s 0 {vddl * bit(abs(knee_trim), 5)}
Rk5 k5_s knee5_l 50
Vk6 k6_s 0 {vddl * bit(abs(knee_trim), 6)}
Rk6 k6_s knee6_l 50
Vk7 k7_s 0 {vddl * bit(abs(knee_trim), 7)}
Rk7 k7_s knee7_l 50
Vks ks_s 0 {knee_trim > 0 ? vddl : 0}
Rks ks_s knee_sign_l 50
Vs0 s0_s 0 {vddl * bit(abs(slope_trim), 0)}
Rs0 s0_s slope0_l 50
Vs1 s1_s 0 {vddl * bit(abs(slope_trim), 1)}
Rs1 s1_s slope1_l 50
Vs2 s2_s 0 {vddl * bit(abs(slope_trim), 2)}
Rs2 s2_s slope2_l 50
Vs3 s3_s 0 {vddl * bit(abs(slope_trim), 3)}
Rs3 s3_s slope3_l 50
Vs4 s4_s 0 {vddl * bit(abs(slope_trim), 4)}
Rs4 s4_s slope4_l 50
Vs5 s5_s 0 {vddl * bit(abs(slope_trim), 5)}
Rs5 s5_s slope5_l 50
Vs6 s6_s 0 {vddl * bit(abs(slope_trim), 6)}
Rs6 s6_s slope6_l 50
Vss ss_s 0 {slope_trim > 0 ? vddl : 0}
Rss ss_s slope_sign_l 50
