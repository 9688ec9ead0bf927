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
