* clibias: the macro, sequencer and core
.subckt clibias vdd1 vdd2 vddl vss cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready
Xseq clk rst_n pd code0 code1 code2 code3 code4 vlr0 vlr1 vlr2 vlr3 vlr4 vlr5
+ en_ref en_mir en_reg filt bits0 bits1 bits2 bits3 bits4 vlr_q0 vlr_q1 vlr_q2 vlr_q3 vlr_q4 vlr_q5
+ ready vddl vss seq
* The core has no mirror enable, so en_mir is left open; the bits stay 0 until it rises.
* The servo's logic is not built, so its comparator stays off and both trims at zero.
Xcore vdd1 vdd2 vddl vss cath vz vz en_ref filt en_reg bits0 bits1 bits2 bits3 bits4
+ vlr_q0 vlr_q1 vlr_q2 vlr_q3 vlr_q4 vlr_q5
+ vss vss vss decision vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss clibias_core
.ends clibias
