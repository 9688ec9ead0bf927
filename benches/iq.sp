clibias iq: quiescent current at full code, laser current excluded, clock running
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/clibias_cosim.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/top_drive.spice
.param code = 24 vlr = 0 tpd = 200n
.param clk_cycles = 1e9
* The copies' stacks leave about a hundred inner nodes floating in power-down, where this bench
* starts, and the operating point fails without a 1 Tohm shunt on every node (a few nA in all).
.options reltol = 1e-4 method = gear rshunt = 1e12

* One sequencer wakes two cores on their own supplies: knee 1.0 V at vlr 0, and knee 1.3 V with
* vlr 60 from the bench, because ngspice runs one d_cosim instance a deck. The sequencer's own
* vddl current is not in the figure.
Xseq clk rst_n pd code0 code1 code2 code3 code4 vlr0 vlr1 vlr2 vlr3 vlr4 vlr5
+ en_ref en_mir en_reg filt bits0 bits1 bits2 bits3 bits4 q0 q1 q2 q3 q4 q5 ready vddl 0 seq_cosim
VL vddl 0 {vddl}

Vhigh knee_hi 0 {vddl}
Rk2 knee_hi k2 2k
Rk3 knee_hi k3 2k
Rk4 knee_hi k4 2k
Rk5 knee_hi k5 2k

V1a vdd1a 0 {vdd}
V2a vdd2a 0 {vdd2}
VLa vddla 0 {vddl}
Vila vdd2a ana 0
Xlasera ana catha laser vknee = 1.0
Xcorea vdd1a vdd2a vddla 0 catha vza vza en_ref filt en_reg bits0 bits1 bits2 bits3 bits4
+ q0 q1 q2 q3 q4 q5
+ 0 0 0 decision_a 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clibias_core

V1b vdd1b 0 {vdd}
V2b vdd2b 0 {vdd2}
VLb vddlb 0 {vddl}
Vilb vdd2b anb 0
Xlaserb anb cathb laser vknee = 1.3
Xcoreb vdd1b vdd2b vddlb 0 cathb vzb vzb en_ref filt en_reg bits0 bits1 bits2 bits3 bits4
+ q0 q1 k2 k3 k4 k5
+ 0 0 0 decision_b 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clibias_core

* I(vdd1) + I(vdd2) + I(vddl) - I(laser), averaged over 0.5 us once awake
.control
save i(V1a) i(V2a) i(VLa) i(Vila) i(V1b) i(V2b) i(VLb) i(Vilb)
tran 2n 4u
meas tran i1a avg i(V1a) from = 3.5u to = 4u
meas tran i2a avg i(V2a) from = 3.5u to = 4u
meas tran ila avg i(VLa) from = 3.5u to = 4u
meas tran ilasa avg i(Vila) from = 3.5u to = 4u
meas tran i1b avg i(V1b) from = 3.5u to = 4u
meas tran i2b avg i(V2b) from = 3.5u to = 4u
meas tran ilb avg i(VLb) from = 3.5u to = 4u
meas tran ilasb avg i(Vilb) from = 3.5u to = 4u
let iqa = -1e3 * (i1a + i2a + ila) - 1e3 * ilasa
let iqb = -1e3 * (i1b + i2b + ilb) - 1e3 * ilasb
let lasa = 1e3 * ilasa
let lasb = 1e3 * ilasb
echo "vknee 1.0: quiescent $&iqa mA, laser $&lasa mA"
echo "vknee 1.3: quiescent $&iqb mA, laser $&lasb mA"
let iq = iqa
if iqb > iqa
  let iq = iqb
end
echo "iq_ma = $&iq"
.endc
.end
