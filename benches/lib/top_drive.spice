* 1.2 V drive of clibias: 50 MHz clock, reset, power-down, DAC code and knee code,
* every input through 50 ohm with 100 ps edges, each level following the bench's vddl node
* pd is released at tpd; rst_n rises at 100 ns; the clock gives clk_cycles cycles, set by the bench
.func bit(n, k) = floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1))

Vclk_unit clk_u 0 PULSE(0 1 5n 100p 100p 9.9n 20n {clk_cycles})
Vrst_unit rst_u 0 PWL(0 0 100n 0 100.1n 1)
Vpd_unit pd_u 0 PWL(0 1 {tpd} 1 {tpd + 100p} 0)
Bclk clk_s 0 V = v(clk_u) * v(vddl)
Brst rst_s 0 V = v(rst_u) * v(vddl)
Bpd pd_s 0 V = v(pd_u) * v(vddl)
Rclk clk_s clk 50
Rrst rst_s rst_n 50
Rpd pd_s pd 50

Bc0 c0_s 0 V = {bit(code, 0)} * v(vddl)
Bc1 c1_s 0 V = {bit(code, 1)} * v(vddl)
Bc2 c2_s 0 V = {bit(code, 2)} * v(vddl)
Bc3 c3_s 0 V = {bit(code, 3)} * v(vddl)
Bc4 c4_s 0 V = {bit(code, 4)} * v(vddl)
Rc0 c0_s code0 50
Rc1 c1_s code1 50
Rc2 c2_s code2 50
Rc3 c3_s code3 50
Rc4 c4_s code4 50

Bv0 v0_s 0 V = {bit(vlr, 0)} * v(vddl)
Bv1 v1_s 0 V = {bit(vlr, 1)} * v(vddl)
Bv2 v2_s 0 V = {bit(vlr, 2)} * v(vddl)
Bv3 v3_s 0 V = {bit(vlr, 3)} * v(vddl)
Bv4 v4_s 0 V = {bit(vlr, 4)} * v(vddl)
Bv5 v5_s 0 V = {bit(vlr, 5)} * v(vddl)
Rv0 v0_s vlr0 50
Rv1 v1_s vlr1 50
Rv2 v2_s vlr2 50
Rv3 v3_s vlr3 50
Rv4 v4_s vlr4 50
Rv5 v5_s vlr5 50

* ready drives a pad-sized load
Cready ready 0 50f
