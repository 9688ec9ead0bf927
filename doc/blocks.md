# clibias blocks and their ports

Every leaf is one hand-written SPICE subcircuit in ip/, named as its file. The ports below are the
contract between the leaves; clibias_core and clibias connect them and are only included by the
benches. Enables come from level shifters as a true and a complement output on the rail named.
Currents marked "source" flow out of the pin from vdd1, "sink" flow into the pin to vss.

## ref_beta (vdd1)

`.subckt ref_beta vdd1 vss en en_b ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp`

| port | kind | value |
|---|---|---|
| en, en_b | vdd1 logic | on when en is high (en_ref) |
| ip_dac | source | 100 uA into the DAC reference diode |
| ip_rep | source | 10 uA into the replica's bias diode |
| ip_amp | source | 10 uA into the error amplifier's NMOS bias diode |
| ip_sink | source | 10 uA into the class-A sink's bias diode |
| in_amp | sink | 10 uA from the error amplifier's PMOS bias diode on vdd2 |
| ip_cmp | source | 10 uA into the servo comparator's bias diode |

Every output carries no current while en is low.

## dac_array and dac_bias (vdd1)

`.subckt dac_array g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 vss`

`.subckt dac_bias vdd1 vss cath ip_dac en en_b filt filt_b b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 icopy_a icopy_b`

| port | kind | value |
|---|---|---|
| g | analog | mirror gate of every unit, behind the gate filter |
| gref | analog | gate of the reference device |
| dref | analog | drain of the reference device (1:5 of a unit) |
| d0 .. d4 | analog | drains of the binary groups of 1, 2, 4, 8 and 16 units of 0.5 mA |
| ka0 .. ka4, kb0 .. kb4 | analog | drains of the two replica copies of each group, 1/200 of the group, each a stack of ten unit-length segments inside the array |
| cath | sink | the DAC output, 0.5 mA x code, through the bit cascodes |
| en, en_b | vdd1 logic | reference enable (en_ref), so the mirror gate and cascode bias settle before the bits switch; off clamps both to vss |
| filt, filt_b | vdd1 logic | mirror-gate and cascode-line filters engaged while filt is high; the sequencer holds filt low until the regulator's enable and for 0.3 us after each change of the bits |
| b0 .. b4, b0_b .. b4_b | vdd1 logic | DAC bits, already gated by the mirror enable |
| icopy_a, icopy_b | sink | two equal copies of the DAC current divided by 200 (2.5 uA a unit) |

## replica (vdd2)

From vdd2 down: six switched rppd segments carrying the 60 uA bias (the knee steps, 5 mV each and
flat in temperature), the npn13G2 Vbe multiplier fixed at 1.000 V and about -1.9 mV/K, the multiplier's
lower node (low), R_ir = 4 kohm of rppd carrying copy a, and Rk (about 10.7 kohm of rppd) from
copy a's node to vrep. vrep drives a gate only, so Rk carries nothing while the knee trim is zero.

`.subckt replica vdd2 vss ip_rep en en_b v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b icopy_a icopy_b vrep fast lgood knee0 knee1 knee2 knee3 knee4 knee5 knee6 knee7 knee_sign knee_sign_b slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope_sign slope_sign_b`

| port | kind | value |
|---|---|---|
| vrep | analog | vdd2 - Vlr, Vlr = 1.000 V + 5 mV x vlr + 20 ohm x I_dac at 27 C, falling about 2 mV/K at every vlr, plus the two trims; drives a MOS gate only |
| v0 .. v5, v0_b .. v5_b | vdd2 logic | knee code |
| en, en_b | vdd1 logic | en_ref; acts on NMOS devices only |
| fast | vdd1 logic | bias filter bypassed while high (en_reg_b); the bypass opens over about 0.1 us |
| icopy_a, icopy_b | sink (from dac_bias) | copy a is sunk at vrep through R_ir, copy b feeds a PMOS mirror on vdd2 that returns the copy to the multiplier's lower node |
| lgood | vdd1 logic | both trims off while low |
| knee0 .. knee7 | vddl logic | knee trim magnitude, straight from the logic |
| knee_sign, knee_sign_b | vdd2 logic | knee trim sign; high raises Vlr |
| slope0 .. slope6 | vddl logic | slope trim magnitude, straight from the logic |
| slope_sign, slope_sign_b | vdd2 logic | slope trim sign; high raises the 20 ohm term |

The knee trim is a signed current through Rk, about 42 nA a step, from a 1 uA copy of the
filtered bias gate, so its product with rppd is flat in temperature like the knee steps'. A
positive code sources the current into copy a's node and sinks the same from vrep, so R_ir and
the multiplier see only the mismatch of the two. The slope trim takes 1/256 of the copy current
a step and passes it through R_ir, sourcing it into low and sinking it from copy a's node for a
positive code (the reverse for a negative one), so the multiplier's own current moves by 0.3% at
most over the whole range (trims bench, mult_shift_pct, schematic). Both trims are binary units switched at vss, each with its own lgood
switch, cascoded into a PMOS diode on vdd2 whose gate the sign steers to one of two output pairs.
No switch carries a trim current or sits in the string, and at zero magnitude no trim current
flows.

| trim | step | range either way | tested by |
|---|---|---|---|
| knee | 0.44 to 0.51 mV | 112.7 to 125.5 mV | trims bench, rows knee_trim_* |
| slope | 0.37 to 0.40% of the 20 ohm term | 46.8 to 48.6% | trims bench, rows slope_trim_* |

The figures are from the trims bench at the three corners, replica schematic with its copies from
the bench, in the full sign-off run named in the datasheet.

## erramp (input pair on vdd2, second stage on vdd1)

`.subckt erramp vdd1 vdd2 vss inp inn out ip_amp in_amp en en_b bias bias_b`

| port | kind | value |
|---|---|---|
| inp | analog | vz, non-inverting, 0.57 to 1.8 V |
| inn | analog | vrep, inverting |
| out | analog | gate of M0; while disabled it is tied to the second stage's gate, and the output sink pulls it toward the pre-set diode in vzdrive |
| en, en_b | vdd1 logic | en_reg; releases the second stage and engages the cascode-gate filter |
| bias, bias_b | vdd1 logic | en_ref; biases the amplifier ahead of en_reg |

The tail on vdd2 has no switch. It carries current whenever the reference feeds in_amp.

## vzdrive (vdd1)

`.subckt vzdrive vdd1 vss gate vz cath ip_sink en en_b bias bias_b`

M0 (PMOS from vdd1 to vz), the class-A sink at vz, Rt = 50 ohm of rppd from vz to cath and
Cz of cap_cmim from vz to vss.

| port | kind | value |
|---|---|---|
| gate | analog | gate of M0, from the error amplifier |
| ip_sink | source (from ref_beta) | 10 uA into the sink's bias diode |
| en, en_b | vdd1 logic | en_reg; connects the sink through a soft-start switch and releases M0's gate |
| bias, bias_b | vdd1 logic | en_ref; biases the sink's gate ahead of en_reg |

While en is low the sink is disconnected and M0's gate is drawn down toward a diode that
holds M0 near threshold (up to about 0.1 mA), so vz floats on Cz within a few millivolts of
the cathode voltage.

## servo_cmp (vdd2, output on vddl)

The stray-null servo's comparator. Each input passes 100 kohm of rppd into 3.75 pF of cap_cmim
(about 0.5 us with the pair's gates), then transmission gates that swap the two, then three
PMOS stages hung from vdd2 (a 400 um by 1 um pair at 8 uA a side, offset sigma about 0.5 mV, and
two 2 uA stages), a PMOS-input StrongARM latch clocked by clk_b, and a holding latch on vddl that
keeps the decision until the next one. About 27 uA from vdd2 while enabled (30 uA clocked) and a
few nA while disabled (servo_cmp bench, CI run named in the datasheet, schematic).

`.subckt servo_cmp vdd2 vddl vss lgood ibias en en_b clk clk_b swap swap_b offset0 offset1 offset2 offset3 offset4 offset5 offset_sign offset_sign_b vz cath decision`

| port | kind | value |
|---|---|---|
| vz, cath | analog | the two ends of Rt, 0.55 V to min(1.85 V, Vdd2 - 0.85 V); no DC current flows into either |
| ibias | source (from ref_beta) | 10 uA into the bias diode |
| en, en_b | vdd2 logic | on while en is high; disabled, the tails are off and decision is low |
| clk, clk_b | vdd2 logic | a decision at each rising edge of clk (taken from clk_b), valid within 100 ns and held until the next edge; 1 MHz or slower in use |
| swap, swap_b | vdd2 logic | exchange the inputs after the filters; changed while clk is low |
| offset0 .. offset5 | vddl logic | offset trim magnitude, straight from the logic |
| offset_sign, offset_sign_b | vdd2 logic | offset trim sign; high raises the threshold |
| lgood | vdd1 logic | offset trim off while low |
| decision | vddl logic | high when, after the swap, the first input is above the second plus the threshold |

The threshold is V(vz) - V(cath) at which the decision changes, with swap low. The offset trim
sinks binary units of about 10 nA from one side of the first stage, a fixed share of the tails'
current, so a step is a fixed multiple of the pair's n kT/q: 0.045, 0.052 and 0.065 mV at ss_cold,
tt and ff_hot, about 3 mV at full scale (servo_cmp bench, nominal, schematic, in development runs
during this work; the CI figures are in the datasheet).

## lshift and lgood

`.subckt lshift in out outb vddh vddl lgood lgood_b vss`

`.subckt lgood vdd1 vddl vss lgood lgood_b`

A level shifter takes a vddl input to the rail vddh (vdd1 or vdd2). While lgood is low its out is
low and outb high, whatever in and vddl do. lgood (on vdd1) is high once vddl passes about 0.8 V.

## seq (vddl)

`module seq (clk, rst_n, pd, code[4:0], vlr[5:0], en_ref, en_mir, en_reg, filt, bits[4:0], vlr_q[5:0], ready)`

Synthesised to sg13g2_stdcell. The whole-circuit benches run the synthesised netlist through
d_cosim in Icarus, and the routed netlist from the OpenROAD flow runs in ngspice from the kit's
transistor-level cells (make sim-cells). The code is registered, then clamped to 4..24 and
registered again into the DAC bits, which carry half the code from the mirror's enable until
0.4 us after the regulator's. en_mir gates the bits inside the sequencer and drives no shifter.

| shifter rail | signals |
|---|---|
| vdd1 | en_ref, filt, en_reg, bits[4:0] |
| vdd2 | vlr_q[5:0], the servo comparator's enable, clock and swap, and the three trims' signs |

The trims' magnitudes (offset 6 bits, knee 8, slope 7) need no shifter. They switch NMOS
sources at vss, which 1.08 V turns fully on, and lgood turns each trim off as it holds the
shifters. The sequencer does not drive the servo's ports yet: the macro ties them low, so the
comparator is off and both trims are zero.
