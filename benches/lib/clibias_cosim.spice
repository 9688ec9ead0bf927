* clibias with its synthesised sequencer run through d_cosim in Icarus
* The kit's transistor-level cells take about 4.5 CPU-minutes for 3 us of the sequencer alone,
* so the whole-circuit benches run the same netlist (build/seq/seq.vvp) event-driven. Each output
* drives the level shifters through 2 kohm, about an X1 cell's output resistance.
.subckt seq_cosim clk rst_n pd code0 code1 code2 code3 code4 vlr0 vlr1 vlr2 vlr3 vlr4 vlr5
+ en_ref en_mir en_reg filt bits0 bits1 bits2 bits3 bits4 vlr_q0 vlr_q1 vlr_q2 vlr_q3 vlr_q4 vlr_q5
+ ready vddl vss

* inputs, most significant bit first
Ain [clk rst_n pd code4 code3 code2 code1 code0 vlr5 vlr4 vlr3 vlr2 vlr1 vlr0]
+ [dclk drst dpd dc4 dc3 dc2 dc1 dc0 dv5 dv4 dv3 dv2 dv1 dv0] to_logic
.model to_logic adc_bridge in_low = {0.5 * vddl} in_high = {0.5 * vddl}
+ rise_delay = 1p fall_delay = 1p

Aseq [dclk drst dpd dc4 dc3 dc2 dc1 dc0 dv5 dv4 dv3 dv2 dv1 dv0]
+ [den_ref den_mir den_reg dfilt db4 db3 db2 db1 db0 dq5 dq4 dq3 dq2 dq1 dq0 drdy] seq_model
.model seq_model d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq/seq.vvp"]

Aout [den_ref den_mir den_reg dfilt db4 db3 db2 db1 db0 dq5 dq4 dq3 dq2 dq1 dq0 drdy]
+ [o_ref o_mir o_reg o_filt ob4 ob3 ob2 ob1 ob0 oq5 oq4 oq3 oq2 oq1 oq0 o_rdy] to_analog
.model to_analog dac_bridge out_low = 0 out_high = {vddl} t_rise = 100p t_fall = 100p

Rref o_ref en_ref 2k
Rmir o_mir en_mir 2k
Rreg o_reg en_reg 2k
Rfilt o_filt filt 2k
Rb0 ob0 bits0 2k
Rb1 ob1 bits1 2k
Rb2 ob2 bits2 2k
Rb3 ob3 bits3 2k
Rb4 ob4 bits4 2k
Rq0 oq0 vlr_q0 2k
Rq1 oq1 vlr_q1 2k
Rq2 oq2 vlr_q2 2k
Rq3 oq3 vlr_q3 2k
Rq4 oq4 vlr_q4 2k
Rq5 oq5 vlr_q5 2k
Rrdy o_rdy ready 2k
.ends seq_cosim

.subckt clibias_cosim vdd1 vdd2 vddl vss cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready
Xseq clk rst_n pd code0 code1 code2 code3 code4 vlr0 vlr1 vlr2 vlr3 vlr4 vlr5
+ en_ref en_mir en_reg filt bits0 bits1 bits2 bits3 bits4 vlr_q0 vlr_q1 vlr_q2 vlr_q3 vlr_q4 vlr_q5
+ ready vddl vss seq_cosim
* The core has no mirror enable, so en_mir is left open; the bits stay 0 until it rises.
* The servo's logic is not built, so its comparator stays off and both trims at zero.
Xcore vdd1 vdd2 vddl vss cath vz vz en_ref filt en_reg bits0 bits1 bits2 bits3 bits4
+ vlr_q0 vlr_q1 vlr_q2 vlr_q3 vlr_q4 vlr_q5
+ vss vss vss decision vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss clibias_core
.ends clibias_cosim
