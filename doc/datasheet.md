# clibias datasheet

clibias sets the DC current of a VCSEL from its cathode and holds it while the laser's anode
supply Vdd2 moves slowly. A 5-bit mirror DAC sinks 0.5 mA a step from the cathode pin. A series
regulator drives the back-termination node Vz, which reaches the cathode through a 50 ohm rppd
resistor (Rt), to Vdd2 minus the voltage of a replica of the laser. With Vz equal to the cathode
voltage, Rt carries no current and the laser receives the whole DAC current. Because the replica
hangs from Vdd2, Vz moves with Vdd2 and the laser's current stays put. The regulator sources
through a PMOS pass device M0 from Vdd1 and sinks through a 1 mA class-A sink, so it can take up
stray current of either sign.

The replica is built from the top of Vdd2 down. Six switched rppd segments carry the replica's 60 uA
bias and give the knee code in 5 mV steps. The bias comes from the reference, whose current times an
rppd resistance holds within about 1% over temperature, so the steps add almost no tempco. Below
them a Vbe multiplier of four npn13G2 is fixed at 1.000 V and falls about 1.9 mV/K, like the laser's
junction. Below that, 4 kohm of rppd carries a 1/200 copy of the DAC current, which stands for the
laser's 20 ohm series resistance. The copies are series stacks of ten segments at the units' 0.6 um
length and sit inside the drawn mirror array.

The characteristics table and the section on the stray-null servo come from the sign-off run
inside CI on commit 8f40643 (.ci/run in a fresh clone, 2026-12-21; the whole of CI took 846 s on
8 cores and 5087 CPU-seconds). The comparator's rows come from the CI run of f388f61 (779 s,
4429 CPU-seconds), whose comparator bench uses the default solver, except its disabled current,
which comes from the transient of the final commit's bench (development run of signoff sim on
the three corners); every other figure of the run of f388f61 is the same as in the run of
8f40643. Unless another run is named, the other tables on this page come
from the full sign-off run `signoff run signoff/clibias.toml -j 8` on commit 6db64c0, before the
servo's parts were added to the core, and were not run again. With the comparator off and both
trims at zero, the locked rows moved little between the two runs: main_all from 0.41 to 0.42%,
i_q from 1.68 to 1.70 mA (the reference's new 10 uA branch for the comparator), pm_reg from 64.7
to 64.0 deg and psrr_vdd1 from -33.0 to -33.2 dB at ff_hot; the wake-up's peak and its error
after ready moved by up to 0.3 points (table below), and the mismatch figures drew new samples. The analog blocks are transistors from their schematics with estimated wire
loads, and the mirror array (dac_array) is simulated from the capacitance extraction of its layout.
The model's figures come from the Verilog-A model, fitted in the same run.

Unless a plain diode is named, every figure on this page is taken with the bench laser
(benches/lib/laser.spice), an exponential junction of ideality 0.2 that carries 6 mA at its knee
at 27 C and falls 2 mV/K, with 20 ohm in series and 1 pF across the junction. The replica is a
knee plus a linear 20 ohm term, so it matches only a junction that sharp, and a laser with a
softer junction draws a stray current through Rt. With a plain diode of ideality 1 in its place
(same knee, series resistance and tempco), the wake-up at code 4 peaks 5.4 to 6.1% over the final
current at tt and ff_hot, above the 5% of the project's row. With slow transistors, worst-case
passives and 85 C it takes 2.26 to 2.36 us at code 4 and the 1.0 V knee. The quiescent current at
tt and code 24 rises from 1.70 to 1.90 mA. These figures come from development runs of the wake
and iq benches on a copy of commit 43e0c7b with the bench laser's ideality set to 1 (schematic
with the extracted array), and the case stands on the pending list.

## Ports

| port | kind | range | use |
|---|---|---|---|
| vdd1 | supply | 2.375 to 2.625 V | reference, DAC bias, amplifier second stage, M0, lgood |
| vdd2 | supply | 2.2 to 2.7 V | laser anode, replica, amplifier input pair, knee-code level shifters |
| vddl | supply | 1.08 to 1.32 V | sequencer, level-shifter inputs |
| vss | ground | | |
| cath | analog | 0.57 to 2.7 V | laser cathode, DAC output, far end of Rt |
| clk | 1.2 V input | 50 MHz | sequencer clock |
| rst_n | 1.2 V input | | asynchronous reset, active low |
| pd | 1.2 V input | | power-down, active high, asynchronous |
| code[4:0] | 1.2 V input | 4 to 24 | DAC code |
| vlr[5:0] | 1.2 V input | 0 to 63 | replica knee code |
| ready | 1.2 V output | | rises a fixed 1.81 us after release. At the sign-off corners the laser current and Vz are then within 1% of final, while with slow transistors at 85 C the current can still be up to 1.35% away |

Vdd2 may lie above or below Vdd1. Every n-well on a vdd2-referenced node ties to vdd2, and the
replica's switches are driven from level shifters on vdd2. While vddl is absent, lgood holds every
level shifter in power-down.

The servo pin of the plan is not there yet. The core carries the stray-null servo's comparator and
the replica's two trims (section Stray-null servo), but the sequencer does not drive them, so the
macro holds the comparator off and both trims at zero, and every figure on this page is that of
the macro with the servo off.

## Operating conditions

| quantity | min | max | unit |
|---|---|---|---|
| Vdd1 | 2.375 | 2.625 | V |
| Vdd2 (laser anode) | 2.2 | 2.7 | V |
| vddl (logic) | 1.08 | 1.32 | V |
| temperature | -20 | 85 | C |
| cathode voltage | 0.57 | 2.7 | V |
| clock | | 50 | MHz |
| DAC code | 4 | 24 | |

The corners used throughout are tt (2.5 V, Vdd2 2.5 V, vddl 1.2 V, 27 C), ss_cold (ss, 2.375 V,
2.2 V, 1.08 V, -20 C, worst-case resistors, capacitors and HBT) and ff_hot (ff, 2.625 V, 2.7 V,
1.32 V, 85 C, best case).

## Programming

| input | meaning |
|---|---|
| code[4:0] | laser current, 0.5 mA x code; 4 to 24 gives 2 to 12 mA |
| vlr[5:0] | replica knee, 1.000 V + 5 mV x vlr at 27 C; program the laser's voltage at 6 mA less 120 mV |
| pd | power-down, asserted asynchronously; its release is synchronised to clk |
| rst_n | asynchronous reset of the sequencer |
| ready | rises a fixed 1.81 us after the release of pd (see Ports) |

On release of pd, the two-flop synchroniser enables the reference on the third clock edge, and
counted waits then enable the mirror 22 cycles later (0.44 us), the regulator 26 cycles after
that, and raise ready 40 cycles later, 1.81 us after release at 50 MHz. The mirror starts with
half the code (code 24 starts at 6 mA), and the full code follows 20 cycles after the regulator's
enable. The regulator's sink comes on and trims Vz onto the replica while the laser carries only
half its current, so with the bench laser the last step approaches the final current from below.
Its peak over the final current at the three sign-off corners is in the Characteristics table.
With slow transistors, worst-case passives and 85 C it reaches 2.9% at code 4, and ready's 1% is
not met (see Crossings of the corners). Before the regulator is enabled, Vz floats on its
decoupling at the cathode voltage. pd and rst_n clear every output at once, without waiting for a
clock edge.

Release pd only once vdd1 and vdd2 are within their ranges. ready counts clock edges from the
release and does not watch the current, so after an earlier release it can rise while the current
is still settling. No run covers that order.

code[4:0] is registered as it comes, then clamped to 4..24 and registered again into the DAC
bits, so a code below 4 sets code 4 and a code above 24 sets code 24, and a sample torn between
two codes never reaches the DAC above code 24. A new code reaches the DAC on the second clock edge
and then holds the mirror-gate and cascode-line filters out for 0.3 us, which lets the mirror
settle to 1% of the new current within 0.27 us. code and vlr must be launched from clk, or changed
in power-down. Every output of the sequencer comes straight from a flip-flop.

A code change while ready is not glitch-free. The groups switch at their cascode gates, and a
change that switches groups off and on together (15 to 16, 4 to 24) takes the laser current
outside the two codes' currents, widened by 5% of the larger, for up to 0.17 us after the bits'
edge (16 to 15 at ss_cold; 20 ns at most for 4 to 24), and down to 0.36 mA at worst (4 to 24 at
tt). The depth is the row codestep_excursion, which stays open on the pending list. The durations
come from a development run of the codestep bench with its waveform written out, at the three
corners and both knees on commit 8e28f28, schematic with the extracted array. A system that must
not see the dip should change the code in power-down.

## Characteristics

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| laser current change over Vdd2 2.2 to 2.7 V, core, worst code (%) | 0.23 | 0.28 | 0.23 | 3 |
| same, whole circuit woken by the sequencer, worst code (%) | 0.31 | 0.42 | 0.27 | 3 |
| Vdd1 rejection to laser current, worst DC to 10 MHz (dB re 1/V) | -34.2 | -34.3 | -33.2 | -30 |
| Vdd1 rejection at 100 MHz (dB re 1/V) | -32.5 | -33.9 | -31.0 | -20 (stretch) |
| Vz - vrep, mean and 3 sigma over 30 mismatch samples (mV) | -5.8 to 5.2 | -5.5 to 4.9 | -6.2 to 5.5 | within 25 |
| regulator phase margin, worst of codes 4, 14, 24 and both knees (deg) | 66.9 | 69.1 | 64.0 | 45 |
| wake-up to 1% of final, code 4 / 24 (us) | 1.51 / 1.63 | 1.61 / 1.69 | 1.48 / 1.62 | 2 |
| laser current peak over final during wake-up, codes 4 and 24, both knees (%) | 0.69 | 0.30 | 0.98 | 5 |
| laser current or Vz error from the rise of ready on, codes 4 and 24, both knees (%) | 0.45 | 0.75 | 0.73 | 1 |
| replica npn Vce, largest through wake-up (V) | 1.00 | 1.10 | 0.87 | 1.6 |
| every npn Vce (replica and reference), largest through wake-up, both knees (V) | 1.00 | 1.10 | 0.88 | 1.6 |
| settling to 1% after a code change while ready, both knees (us) | 0.24 | 0.27 | 0.25 | 1 |
| laser current outside the two codes' currents during a code change, both knees (%) | 85 | 82 | 86 | 5 (open) |
| DAC current at 0.66 V over 1.7 V (%) | 99.44 | 99.46 | 99.39 | at least 99 |
| reference start to 5% (us) | 0.27 | 0.31 | 0.23 | 1 |
| M0 current at the class-A sink's balance, codes 4, 14, 24, both knees (mA) | 1.01 | 0.59 | 1.32 | at least 0.2 |
| CTAT loop overshoot for a small step (%) | 1.13 | 0.57 | 1.31 | 23 |
| replica multiplier overshoot for a small step (%) | 0.009 | 0.002 | 0.000 | 23 |
| power-down current of Vdd1 and Vdd2, laser attached (uA) |  |  | 0.28 | 5 |
| quiescent current at code 24, laser excluded (mA) | 1.70 |  |  | 2 |
| Verilog-A model against the transistors over Vdd2 (% of 12 mA) | 0.034 | 0.031 | 0.041 | 0.5 |

The quiescent figure is the larger of the two knees and leaves out the vddl current, because the
sequencer runs in d_cosim in that bench. With the routed sequencer as the kit's transistor-level
cells, vddl draws 52 uA at tt and code 24 once ready (see Sequencer). The two overshoot rows stand for the phase margin
of loops that have no node for a loop probe; a second-order loop with 45 degrees of margin
overshoots by about 23%. The code step's excursion is the open row (see Programming).

Both rows on the change over Vdd2 compare settled currents. The core's figure is a DC sweep, and
the whole circuit's takes the current 5 to 9 us after a 100 ns step of Vdd2 from 2.2 to 2.7 V. The
step itself moves the laser current by up to 45% at code 4 and 14% at code 24, because Rt and Cz
hold the cathode side while the anode moves. The current is back within 1% of its settled value
0.42 and 1.77 us after the step, and a tail of tenths of a percent relaxes over microseconds (the
mirror gate relaxing through its filter, design review R20). These come from a development run of
the main bench at tt on commit 43e0c7b with its waveform written (schematic with the extracted
array). No limit covers a step or ripple on Vdd2, and no figure is given for ripple.

Under mismatch (30 samples each, same run) the laser current change over Vdd2 stays between 0.21
and 0.26% at tt, and M0's current at the sink's balance at ss_cold stays between 0.40 and
0.64 mA. Mismatch is drawn for each device instance in netlist order, so the comparator and trims
added to the core drew every sample afresh: the mismatch figures moved by sampling alone (vz_offset
at ff_hot from -7.3 to 7.4 mV to -6.2 to 5.5 mV), and the offset bench takes codes 4 and 24 at
each knee, the ends of Vz's common mode (code 14 was never the worst in 90 runs with it, CI run of
90472cb).

## Laser current and the stray current

The laser current is not trimmed. It follows the reference current and the mirror's ratios, and it
carries the stray current of the replica's error. The table gives it at codes 4, 14 and 24 at each
corner and knee, as the least and greatest over Vdd2 from 2.2 to 2.7 V (vdd2 bench). At ss_cold a
code above 24 therefore sets 11.46 to 11.52 mA, and at ff_hot 12.78 to 12.81 mA.

| corner | knee (V) | code 4 (mA) | code 14 (mA) | code 24 (mA) |
|---|---|---|---|---|
| tt | 1.0 | 2.088 to 2.091 | 7.045 to 7.051 | 12.045 to 12.060 |
| tt | 1.3 | 2.066 to 2.068 | 7.008 to 7.021 | 11.995 to 12.023 |
| ss_cold | 1.0 | 2.063 to 2.064 | 6.767 to 6.774 | 11.505 to 11.521 |
| ss_cold | 1.3 | 2.051 to 2.054 | 6.743 to 6.757 | 11.463 to 11.496 |
| ff_hot | 1.0 | 2.098 to 2.102 | 7.411 to 7.416 | 12.782 to 12.797 |
| ff_hot | 1.3 | 2.120 to 2.123 | 7.418 to 7.432 | 12.778 to 12.805 |

Any difference between the replica's voltage and the laser's forward voltage drives a stray current
through Rt and the laser's own 20 ohm, about 14 uA for each millivolt. A replica above the laser
pushes current from the cathode into Vz, which the class-A sink must take while M0 keeps at least
0.2 mA, or the loop opens. A replica below the laser is covered by M0, which can source up to 3 mA.
The stray bench prints the replica error, as V(vdd2) - V(vrep) against the laser's forward voltage
at the DAC current, and the stray current into Vz, as the sink's current less M0's. Its figure is
M0's own current at that balance, the least over both knees and codes 4, 14 and 24.

| condition | replica error, knee 1.0 V, code 4 / 24 (mV) | stray current into Vz, code 4 / 24 (mA) | sink (mA) | M0, least (mA) |
|---|---|---|---|---|
| tt | +4.1 / -8.9 | +0.06 / -0.13 | 1.03 to 1.07 | 1.01 |
| ss_cold | +15.4 / +25.2 | +0.20 / +0.34 | 0.91 to 0.95 | 0.59 |
| ff_hot | -11.1 / -49.4 | -0.16 / -0.74 | 1.18 to 1.21 | 1.32 |

The error has three parts. The npn's Vbe spread moves the multiplier by about 10 mV at the HBT's
worst case. R_ir is an absolute rppd value and has no trim, so at worst-case resistors it adds
about 10% of the 20 ohm drop (24 mV at 12 mA), and at best case it takes it away, which is most of
the -49 mV at ff_hot. The copies run 0 to 3.4% under 1/200 of the units, which keeps the error on
the side that M0 covers. With the knee steps flat and the multiplier at about -1.9 mV/K, temperature
adds little. The stray current is an error in the laser's absolute current, not in its change over
Vdd2: at ff_hot and code 24 Rt carries 0.74 mA from Vz into the cathode, and the laser receives
that much less than the DAC sinks. At ss, 85 C, Vdd1 2.375 V and Vdd2 2.7 V, M0 still carries
0.67 mA (development runs of the stray bench on the tree of 81b249b with the new figure).

## Stray-null servo

The replica nulls Rt's current only while the fitted laser matches the bench laser. A real laser
that differs in knee, series resistance or tempco gets a stray current of about 14 uA for every
millivolt between it and the replica. The servo mode closes that loop on the DC voltage across Rt.
Its analog parts are built and tested here: a comparator on V(vz) - V(cath), and two signed
trims of the replica. The logic that runs them (swap phase, offset-trim and replica-trim counts,
calibration, tracking) is not built yet and stands on the pending list.

The comparator (servo_cmp) reads both ends of Rt through equal 0.5 us filters, swaps them on
command, and decides on each rising clock edge. Its own offset trim is stepped by the logic on
equal decisions of a swap pair, since swapping alone would leave the raw offset as a dead band.
The replica's knee trim adds a flat voltage, the same at every code, and its slope trim scales
the 20 ohm term. Calibrating the knee trim at code 4 and the slope trim at code 24 keeps the
balance right at every code between.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| comparator threshold after its offset trim, mean and 3 sigma over 30 samples (mV) | -0.13 to 0.05 | -0.11 to 0.03 | -0.11 to 0.03 | within 0.3 |
| comparator dead band after the trim, mean plus 3 sigma (mV) | 0.093 | 0.125 | 0.099 | 0.3 |
| comparator raw offset, sigma over 30 samples (mV) | 0.51 | 0.49 | 0.55 | a quarter of the trim's range |
| offset-trim step, largest met by the search (mV) | 0.072 | 0.063 | 0.084 | 0.15 |
| offset-trim range, least of 30 samples, the smaller sign (mV) | 3.14 | 2.71 | 3.77 | at least 2.7 |
| comparator threshold after its trim at common mode 0.55 V and at its top (mV) | -0.05 | -0.03 | -0.01 | within 0.3 |
| comparator vdd2 current, enabled and clocked / disabled with the clock running (transients) | 30.7 uA / 3.2 nA | 29.4 uA / 2.6 nA | 30.9 uA / 4.2 nA | 35 uA / 10 nA |
| knee trim step, least to largest over every carry (mV) | 0.47 to 0.49 | 0.49 to 0.51 | 0.44 to 0.46 | 0.3 to 0.6 |
| knee trim range, the smaller sign (mV) | 120.7 | 125.5 | 112.7 | at least 80 |
| slope trim step, least to largest (% of the 20 ohm term) | 0.38 to 0.39 | 0.37 to 0.38 | 0.38 to 0.40 | at most 0.5, at least 0.05 |
| slope trim range, the smaller sign (%) | 48.3 | 46.8 | 48.6 | at least 35 |
| replica shift with both trims at zero, signs flipped (uV) | 0.01 | 0.001 | 2.0 | 10 |
| stray current at the balance, worst of codes 4, 14 and 24 and both knees (% of the code's current) | 0.40 | 0.36 | 0.59 | 1 |
| M0's least current at the balance (mA) | 1.03 | 0.91 | 1.16 | at least 0.2 |
| trims at the balance, knee 1.0 V laser / knee 1.3 V laser (knee, slope) | -96, -36 / 69, 70 | -163, -61 / -145, 37 | -12, -9 / 23, 109 | 255, 127 |

The comparator's figures come from its bench alone, its inputs from bench sources; the residual
and dead band are the mean plus and minus three sigma over 30 mismatch samples at common mode
1.2 V, and the common-mode ends (0.55 V and the lesser of 1.85 V and Vdd2 - 0.85 V) were run
nominally. The trims' figures come from the replica alone with its copies from bench sources,
codes 4 and 24 and both knees. The balance rows come from the core with bench lasers spread 40 mV
in knee, 20% in series resistance and 0.5 mV/K in tempco, one at each knee (the one that pulls the
trims furthest), pulled in to the edge of the lasers served where needed; both trims are stepped
by operating points to the balance at codes 4 and 24, and the stray current is judged there and
at code 14.  The worst stray
current is at code 14, between the two calibration codes, where the laser's logarithmic term
leaves a few tenths of a millivolt that a straight line through codes 4 and 24 misses. The
search took two to three Newton steps at each laser.

With the trims at full positive scale, Vlr moves by up to 3.5 mV over Vdd2 at tt (5.1 mV at
ss_cold, knee 1.3 V, code 24), against 0.8 mV with the trims at zero (development runs of the
replica alone with its copies from bench sources, schematic). The servo's tracking is meant to take
that out, but its logic is not built and no run shows it yet; with the servo off the trims are
zero and nothing moves.

## Crossings of the corners

Each block's shortest bench was also run outside CI at the crossings of the corners: slow and fast
transistors, each with the opposite extreme of resistors, capacitors and HBT, at -20 and 85 C,
and the locked pairs at their other temperature, each with Vdd1 and Vdd2 at both ends (`make
crossings`).

The run was `make crossings` on the circuit of commit 49473dd (development run, 6 jobs, about
3.3 CPU-hours), with the mirror array from its extraction and the other blocks from their
schematics. vddl follows the process as in the locked corners (1.08 V at ss, 1.32 V at ff), and the
vdd2 bench sweeps Vdd2 itself, so its figure repeats for both Vdd2 columns.

| Corner | Temp (C) | Vdd1 (V) | Vdd2 (V) | start.t_start_us | dac.sat_pct | vdd2.di_pct | loop.pm_deg | psrr.psrr_db | offset.vz_err_mv | pd.i_pd_ua | stray.sink_margin_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | at most 1 us | at least 99 % | at most 3 % | at least 45 deg | at most -30 dB | -25 to 25 mV | at most 5 uA | at least 0.2 mA |
| worst | | | | 0.3183 | 99.35 | 0.5348 | 62.36 | -31.69 | -0.03381 | 0.3833 | 0.6321 |
| ff_bcs | -20 | 2.375 | 2.2 | 0.2024 | 99.46 | 0.4722 | 62.77 | -34.28 | -0.02294 | 0.2999 | 1.187 |
| ff_bcs | -20 | 2.375 | 2.7 | 0.2023 | 99.46 | 0.4722 | 62.36 | -34.26 | -0.02283 | 0.3 | 1.235 |
| ff_bcs | -20 | 2.625 | 2.2 | 0.195 | 99.46 | 0.4732 | 62.79 | -34.71 | -0.0225 | 0.3831 | 1.185 |
| ff_bcs | -20 | 2.625 | 2.7 | 0.195 | 99.46 | 0.4732 | 62.36 | -35.03 | -0.02238 | 0.3833 | 1.234 |
| ff_wcs | -20 | 2.375 | 2.2 | 0.2636 | 99.47 | 0.2597 | 68.46 | -33.81 | -0.02209 | 0.2999 | 0.6385 |
| ff_wcs | -20 | 2.375 | 2.7 | 0.2636 | 99.47 | 0.2597 | 67.96 | -34.28 | -0.02198 | 0.3 | 0.6873 |
| ff_wcs | -20 | 2.625 | 2.2 | 0.2563 | 99.47 | 0.2599 | 68.49 | -33.75 | -0.02171 | 0.3831 | 0.6382 |
| ff_wcs | -20 | 2.625 | 2.7 | 0.2562 | 99.47 | 0.2599 | 67.98 | -33.91 | -0.02161 | 0.3833 | 0.6874 |
| ff_wcs | 85 | 2.375 | 2.2 | 0.2936 | 99.43 | 0.1755 | 70.41 | -32.71 | -0.03381 | 0.2215 | 0.6689 |
| ff_wcs | 85 | 2.375 | 2.7 | 0.2936 | 99.43 | 0.1755 | 70.1 | -32.86 | -0.03362 | 0.2218 | 0.7071 |
| ff_wcs | 85 | 2.625 | 2.2 | 0.2844 | 99.43 | 0.1756 | 70.45 | -33.5 | -0.03334 | 0.28 | 0.6683 |
| ff_wcs | 85 | 2.625 | 2.7 | 0.2844 | 99.43 | 0.1756 | 70.11 | -33.6 | -0.03316 | 0.2804 | 0.7069 |
| ss_bcs | -20 | 2.375 | 2.2 | 0.2196 | 99.45 | 0.5334 | 63.62 | -31.8 | -0.01764 | 0.2462 | 1.106 |
| ss_bcs | -20 | 2.375 | 2.7 | 0.2196 | 99.45 | 0.5334 | 63.23 | -31.79 | -0.01754 | 0.2463 | 1.153 |
| ss_bcs | -20 | 2.625 | 2.2 | 0.2112 | 99.45 | 0.5348 | 63.64 | -35.01 | -0.01716 | 0.3196 | 1.104 |
| ss_bcs | -20 | 2.625 | 2.7 | 0.2112 | 99.45 | 0.5348 | 63.23 | -35.02 | -0.01706 | 0.3197 | 1.152 |
| ss_bcs | 85 | 2.375 | 2.2 | 0.248 | 99.35 | 0.2505 | 65.8 | -31.69 | -0.03068 | 0.1795 | 1.188 |
| ss_bcs | 85 | 2.375 | 2.7 | 0.248 | 99.35 | 0.2505 | 65.62 | -31.79 | -0.03044 | 0.1796 | 1.222 |
| ss_bcs | 85 | 2.625 | 2.2 | 0.2383 | 99.35 | 0.2507 | 65.82 | -32.92 | -0.02985 | 0.2308 | 1.185 |
| ss_bcs | 85 | 2.625 | 2.7 | 0.2383 | 99.35 | 0.2507 | 65.56 | -32.99 | -0.02962 | 0.2309 | 1.22 |
| ss_wcs | 85 | 2.375 | 2.2 | 0.3183 | 99.4 | 0.1876 | 71.75 | -32.3 | -0.02718 | 0.1795 | 0.6329 |
| ss_wcs | 85 | 2.375 | 2.7 | 0.3183 | 99.4 | 0.1876 | 71.43 | -32.42 | -0.02701 | 0.1796 | 0.67 |
| ss_wcs | 85 | 2.625 | 2.2 | 0.3076 | 99.4 | 0.1877 | 71.8 | -33.36 | -0.02657 | 0.2308 | 0.6321 |
| ss_wcs | 85 | 2.625 | 2.7 | 0.3076 | 99.4 | 0.1877 | 71.46 | -33.45 | -0.0264 | 0.2309 | 0.6696 |

Every block holds at every crossing. The rejection is the closest, at -31.7 dB with slow
transistors, best-case passives and Vdd1 at 2.375 V, at both temperatures. It was -24.8 dB there
before the reference's cascodes were given the headroom for the larger current that best-case rppd
brings, and before M0's length went from 0.7 to 1.3 um; the design-failure notes (Regulator) record
the three attempts. What limits it there is a bump from 100 kHz to 3 MHz at code 4 with the 1.3 V
knee.

The code step and the wake-up were run at the same crossings after the in-use changes, with the
1.3 V knee, and wake-up at code 4 (`make crossings` for the codestep and wake benches only, on
commit 89c775d, development runs, schematic with the extracted array). That commit's replica
still had a dummy switch on its bias-filter bypass, which the RC release has since replaced (see
the design-failure notes), and the wake-up crossings were not run again. Settling after a code
change held at every crossing in that run. The present circuit does not hold ready's 1% there.
With slow transistors, worst-case passives and 85 C, code 4 and the 1.3 V knee, the laser current
is still 1.09 to 1.35% from final when ready rises, at each of the four supply pairs, while the
wake-up takes 1.86 to 1.93 us and the peak reaches 2.9% (development runs of the wake bench at
those conditions on commit 43e0c7b, schematic with the extracted array). No row names these
conditions, and the case stands on the pending list. The code step's excursion misses everywhere,
as at the locked corners (see Programming).

| Corner | Temp (C) | Vdd1 (V) | Vdd2 (V) | codestep.settle_us | codestep.excursion_pct |
|---|---|---|---|---|---|
| limit | | | | at most 1 us | at most 5 % |
| worst | | | | 0.309 | **90.49 miss** |
| ff_bcs | -20 | 2.375 | 2.2 | 0.2492 | **87.29 miss** |
| ff_bcs | -20 | 2.375 | 2.7 | 0.2359 | **86.81 miss** |
| ff_bcs | -20 | 2.625 | 2.2 | 0.2421 | **86.59 miss** |
| ff_bcs | -20 | 2.625 | 2.7 | 0.2277 | **86.11 miss** |
| ff_wcs | -20 | 2.375 | 2.2 | 0.2493 | **79.38 miss** |
| ff_wcs | -20 | 2.375 | 2.7 | 0.2458 | **78.72 miss** |
| ff_wcs | -20 | 2.625 | 2.2 | 0.2465 | **78.7 miss** |
| ff_wcs | -20 | 2.625 | 2.7 | 0.2428 | **78.01 miss** |
| ff_wcs | 85 | 2.375 | 2.2 | 0.3004 | **79.05 miss** |
| ff_wcs | 85 | 2.375 | 2.7 | 0.3004 | **78.37 miss** |
| ff_wcs | 85 | 2.625 | 2.2 | 0.3004 | **78.03 miss** |
| ff_wcs | 85 | 2.625 | 2.7 | 0.3003 | **77.31 miss** |
| ss_bcs | -20 | 2.375 | 2.2 | 0.2789 | **89.63 miss** |
| ss_bcs | -20 | 2.375 | 2.7 | 0.2667 | **89.35 miss** |
| ss_bcs | -20 | 2.625 | 2.2 | 0.256 | **88.48 miss** |
| ss_bcs | -20 | 2.625 | 2.7 | 0.2411 | **88.14 miss** |
| ss_bcs | 85 | 2.375 | 2.2 | 0.2432 | **90.49 miss** |
| ss_bcs | 85 | 2.375 | 2.7 | 0.2424 | **90.13 miss** |
| ss_bcs | 85 | 2.625 | 2.2 | 0.2338 | **89.22 miss** |
| ss_bcs | 85 | 2.625 | 2.7 | 0.2315 | **88.81 miss** |
| ss_wcs | 85 | 2.375 | 2.2 | 0.309 | **82.85 miss** |
| ss_wcs | 85 | 2.375 | 2.7 | 0.3079 | **82.35 miss** |
| ss_wcs | 85 | 2.625 | 2.2 | 0.3061 | **81.42 miss** |
| ss_wcs | 85 | 2.625 | 2.7 | 0.3051 | **80.86 miss** |

| Corner | Temp (C) | Vdd1 (V) | Vdd2 (V) | wake.peak_pct | wake.ready_err_pct | wake.t_wake_us |
|---|---|---|---|---|---|---|
| limit | | | | at most 5 % | at most 1 % | at most 2 us |
| worst | | | | 2.701 | 0.5503 | 1.71 |
| ff_bcs | -20 | 2.375 | 2.2 | 0.787 | 0.3495 | 1.471 |
| ff_bcs | -20 | 2.375 | 2.7 | 0.7822 | 0.3552 | 1.469 |
| ff_bcs | -20 | 2.625 | 2.2 | 0.8561 | 0.2831 | 1.473 |
| ff_bcs | -20 | 2.625 | 2.7 | 0.8478 | 0.2891 | 1.472 |
| ff_wcs | -20 | 2.375 | 2.2 | 0.5477 | 0.1816 | 1.522 |
| ff_wcs | -20 | 2.375 | 2.7 | 0.5167 | 0.1728 | 1.522 |
| ff_wcs | -20 | 2.625 | 2.2 | 0.5398 | 0.1221 | 1.521 |
| ff_wcs | -20 | 2.625 | 2.7 | 0.5114 | 0.1232 | 1.521 |
| ff_wcs | 85 | 2.375 | 2.2 | 1.512 | 0.3432 | 1.71 |
| ff_wcs | 85 | 2.375 | 2.7 | 1.433 | 0.3051 | 1.709 |
| ff_wcs | 85 | 2.625 | 2.2 | 1.472 | 0.3207 | 1.709 |
| ff_wcs | 85 | 2.625 | 2.7 | 1.389 | 0.283 | 1.708 |
| ss_bcs | -20 | 2.375 | 2.2 | 0.8456 | 0.4321 | 1.465 |
| ss_bcs | -20 | 2.375 | 2.7 | 0.8342 | 0.436 | 1.464 |
| ss_bcs | -20 | 2.625 | 2.2 | 1.069 | 0.4117 | 1.547 |
| ss_bcs | -20 | 2.625 | 2.7 | 1.052 | 0.4155 | 1.541 |
| ss_bcs | 85 | 2.375 | 2.2 | 2.701 | 0.5503 | 1.709 |
| ss_bcs | 85 | 2.375 | 2.7 | 2.669 | 0.5478 | 1.664 |
| ss_bcs | 85 | 2.625 | 2.2 | 2.534 | 0.5479 | 1.709 |
| ss_bcs | 85 | 2.625 | 2.7 | 2.501 | 0.5446 | 1.661 |
| ss_wcs | 85 | 2.375 | 2.2 | 0.7805 | 0.3966 | 1.641 |
| ss_wcs | 85 | 2.375 | 2.7 | 2.166 | 0.4643 | 1.673 |
| ss_wcs | 85 | 2.625 | 2.2 | 0.1052 | 0.1912 | 1.584 |
| ss_wcs | 85 | 2.625 | 2.7 | 0.1089 | 0.2479 | 1.598 |

The servo's benches ran at the same 24 crossings after the servo's parts were added (`make
crossings` on the tree of 16d0588, servo_cmp and trims only, schematic): every figure is met.

| Corner | Temp (C) | Vdd1 (V) | Vdd2 (V) | servo_cmp.residual_mv | servo_cmp.deadband_mv | servo_cmp.step_mv | trims.knee_step_min_mv | trims.knee_step_max_mv | trims.knee_range_mv | trims.slope_step_max_pct | trims.slope_range_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | -0.3 to 0.3 mV | at most 0.3 mV | at most 0.15 mV | at least 0.3 mV | at most 0.6 mV | at least 80 mV | at most 0.5 % | at least 35 % |
| worst | | | | 0.0167 | 0.1045 | 0.06709 | 0.4063 | 0.5611 | 103.6 | 0.403 | 46.73 |
| ff_bcs | -20 | 2.375 | 2.2 | 0.003257 | 0.009502 | 0.0405 | 0.4278 | 0.4469 | 109.3 | 0.397 | 48.81 |
| ff_bcs | -20 | 2.375 | 2.7 | 0.001678 | 0.008045 | 0.04042 | 0.4314 | 0.4525 | 110.1 | 0.403 | 49.15 |
| ff_bcs | -20 | 2.625 | 2.2 | 0.003257 | 0.009502 | 0.0405 | 0.4273 | 0.4464 | 109.2 | 0.3965 | 48.75 |
| ff_bcs | -20 | 2.625 | 2.7 | 0.001678 | 0.008045 | 0.04041 | 0.4308 | 0.4519 | 110 | 0.4025 | 49.08 |
| ff_wcs | -20 | 2.375 | 2.2 | -0.01038 | 0.03886 | 0.04059 | 0.5177 | 0.5429 | 132.2 | 0.3958 | 48.53 |
| ff_wcs | -20 | 2.375 | 2.7 | 0.005407 | 0.07257 | 0.04051 | 0.5243 | 0.5491 | 133.8 | 0.402 | 49.17 |
| ff_wcs | -20 | 2.625 | 2.2 | -0.01038 | 0.03886 | 0.04059 | 0.5171 | 0.5422 | 132.1 | 0.3952 | 48.46 |
| ff_wcs | -20 | 2.625 | 2.7 | 0.005408 | 0.07257 | 0.04051 | 0.5236 | 0.5484 | 133.7 | 0.4015 | 49.1 |
| ff_wcs | 85 | 2.375 | 2.2 | -0.002546 | 0.0436 | 0.06605 | 0.5349 | 0.5562 | 136.6 | 0.3959 | 48.71 |
| ff_wcs | 85 | 2.375 | 2.7 | -0.003684 | 0.04258 | 0.06576 | 0.5367 | 0.5611 | 137 | 0.3999 | 48.8 |
| ff_wcs | 85 | 2.625 | 2.2 | -0.002546 | 0.04361 | 0.06605 | 0.5341 | 0.5553 | 136.3 | 0.3951 | 48.62 |
| ff_wcs | 85 | 2.625 | 2.7 | -0.003684 | 0.04259 | 0.06576 | 0.5359 | 0.5602 | 136.8 | 0.3991 | 48.7 |
| ss_bcs | -20 | 2.375 | 2.2 | -0.01049 | 0.0578 | 0.04465 | 0.4069 | 0.4233 | 103.8 | 0.3816 | 47.05 |
| ss_bcs | -20 | 2.375 | 2.7 | -0.0132 | 0.05439 | 0.04446 | 0.4111 | 0.4291 | 104.9 | 0.3874 | 47.52 |
| ss_bcs | -20 | 2.625 | 2.2 | -0.01049 | 0.0578 | 0.04465 | 0.4063 | 0.4227 | 103.6 | 0.381 | 46.97 |
| ss_bcs | -20 | 2.625 | 2.7 | -0.0132 | 0.05439 | 0.04446 | 0.4105 | 0.4285 | 104.8 | 0.3868 | 47.45 |
| ss_bcs | 85 | 2.375 | 2.2 | 0.0167 | 0.1045 | 0.06699 | 0.4225 | 0.4381 | 107.8 | 0.3805 | 46.99 |
| ss_bcs | 85 | 2.375 | 2.7 | -0.005846 | 0.06068 | 0.06669 | 0.4243 | 0.4428 | 108.3 | 0.3843 | 46.98 |
| ss_bcs | 85 | 2.625 | 2.2 | 0.0167 | 0.1045 | 0.06699 | 0.4217 | 0.4373 | 107.6 | 0.3797 | 46.88 |
| ss_bcs | 85 | 2.625 | 2.7 | -0.005846 | 0.06068 | 0.06669 | 0.4235 | 0.4421 | 108.1 | 0.3835 | 46.87 |
| ss_wcs | 85 | 2.375 | 2.2 | 0.005456 | 0.04753 | 0.06709 | 0.512 | 0.5312 | 130.7 | 0.3798 | 46.83 |
| ss_wcs | 85 | 2.375 | 2.7 | 0.003718 | 0.04549 | 0.06679 | 0.5148 | 0.5366 | 131.4 | 0.3837 | 47.07 |
| ss_wcs | 85 | 2.625 | 2.2 | 0.005456 | 0.04753 | 0.06709 | 0.5111 | 0.5302 | 130.5 | 0.379 | 46.73 |
| ss_wcs | 85 | 2.625 | 2.7 | 0.003718 | 0.04549 | 0.06679 | 0.5139 | 0.5356 | 131.2 | 0.3829 | 46.96 |

servo_balance ran at the conditions of the crossing rows, -20 and 85 C with Vdd2 at either end at
each locked corner's process, Vdd1 and passives (`signoff sim` with `--at temp=-20,85 --at
vdd2=2.2,2.7` on the tree of 16d0588). Eleven of the twelve meet the rows: stray current 0.33 to
0.59% of the code's current, M0 at least 0.90 mA. At ff, -20 C and Vdd2 2.2 V the operating point
of the low-knee laser at code 24 with both trims at zero does not converge, so that run gives no
figure; the case is the row servo_balance_cross, on the pending list. `make servo-lasers`, all four
spread lasers at both knees at the three corners (tree of 16d0588), meets both rows: stray current
at most 0.59% and M0 at least 0.91 mA, with the trims reaching 165 of 255 knee steps and 109 of
127 slope steps at most.

## Rejection at every code

`make sweep-rejection` runs the psrr bench at every code from 4 to 24, both knees, at the three
corners, outside CI. The table gives the worse knee at each code, in dB re 1/V from 1 Hz to 10 MHz
(limit -30 dB). The run was `make sweep-rejection` on commit 4503dde (development run, schematic
with the extracted array), and no value misses the limit. Code 4 is the worst at every corner,
because the Vz path's stray current is the largest share of the smallest laser current, so the
CI bench's codes 4, 14 and 24 include the worst case.

| code | I_laser (mA) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 4 | 2 | -33.9 | -34.0 | -33.0 |
| 5 | 2.5 | -35.1 | -35.2 | -34.3 |
| 6 | 3 | -36.2 | -36.3 | -35.5 |
| 7 | 3.5 | -36.7 | -36.8 | -36.1 |
| 8 | 4 | -38.2 | -38.1 | -37.6 |
| 9 | 4.5 | -38.4 | -38.4 | -37.9 |
| 10 | 5 | -38.9 | -38.9 | -38.5 |
| 11 | 5.5 | -38.9 | -38.9 | -38.5 |
| 12 | 6 | -39.8 | -39.7 | -39.4 |
| 13 | 6.5 | -39.5 | -39.6 | -39.2 |
| 14 | 7 | -39.8 | -39.9 | -39.5 |
| 15 | 7.5 | -39.4 | -39.6 | -39.2 |
| 16 | 8 | -41.6 | -41.4 | -41.3 |
| 17 | 8.5 | -41.1 | -41.1 | -40.9 |
| 18 | 9 | -41.2 | -41.3 | -41.1 |
| 19 | 9.5 | -40.7 | -40.9 | -40.6 |
| 20 | 10 | -41.5 | -41.7 | -41.5 |
| 21 | 10.5 | -40.9 | -41.3 | -40.9 |
| 22 | 11 | -41.0 | -41.5 | -41.1 |
| 23 | 11.5 | -40.4 | -41.2 | -40.5 |
| 24 | 12 | -42.0 | -42.6 | -42.1 |
| worst | | -33.9 (code 4) | -34.0 (code 4) | -33.0 (code 4) |


## Sequencer

rtl/seq.sv is synthesised by Yosys to sg13g2_stdcell: 34 flip-flops and 127 cells, 2522 um^2 of
cells. Its self-checking bench (benches/seq) drives it at 50 MHz for 30,000 cycles with pd, rst_n,
the code and the knee code changed at random times from a fixed seed, including codes outside 4 to
24 and changes while ready, and compares every output (filt and the half-code soft start included)
with a reference model of the sequence on both sides of every clock edge and just after each
asynchronous clear. It also drives each of the 32 code patterns while ready and checks that the
bits take the clamped value two edges later, and that the bits never exceed 24 at any edge. After
reset, any unknown or floating output counts as a failure. The bench runs on the RTL and on the
synthesised netlist with the kit's cell models, and reports no failure on either (row seq_bench).
With the synchroniser cut to one flip-flop (the planted fault seq_single_sync_flop) it reports
6702 failures in the same run.

flow/run.sh runs the stock OpenROAD flow for ihp-sg13g2 on the RTL, repaired at the slow and fast
corners with a 5% derate on every delay. At 50 MHz the worst setup slack is 8.23 ns, on the
10 ns bound that the constraints put on the asynchronous clears, and the worst hold slack is
0.155 ns at the fast corner. Detailed routing and the antenna check find no violation. The routed
design is written for ngspice by OpenROAD's write_cdl with the kit's cell netlists. The slacks and
violations are from the sign-off run named above. The die was 102 by 102 um, and the worst clocked
path had 14.0 ns of slack, in a development run of the same script before the registered clamp,
filt and the soft start were added; neither was read again since.

The whole circuit with the routed sequencer as the kit's transistor-level cells (ip/clibias.spice)
wakes at tt and code 24 in 1.627 us, the same as with the sequencer in d_cosim in the CI run of
43e0c7b, and draws 52 uA from vddl once ready with the 50 MHz clock running (make sim-cells on
commit 43e0c7b, development run, 48 minutes beside other runs, schematic with the extracted
array). The earlier, smaller sequencer drew 28 uA (make sim-cells on 4503dde). vddl's current in
power-down with the clock running is not measured. The run is too long for CI, where the whole-circuit benches
run the synthesised netlist through d_cosim in Icarus.

## Verilog-A model

model/clibias.va describes clibias at the core's ports for system simulation, compiled by OpenVAF
and run in ngspice. It holds the DAC current as five bit weights with an output conductance and a
soft saturation at low cathode voltage, the replica's voltage below Vdd2 as a knee of 5 mV steps
plus a resistance times the DAC current with a tempco, the regulator as a transconductance of
fitted loop gain and offset pulling Vz onto the replica, Rt, and a first-order wake-up state that
follows the three enables. It is continuous in time, and the logic inputs are read as voltages
against vddl/2 through a smooth step. The model's second enable input still stands for the
mirror's enable, while the core's pin in that place is now filt_l, the filter enable. With static
enables, as in the model bench, the two agree; the model's wake-up and its code steps are not
compared with the transistors, and it has no soft start.

The model bench fits it at each corner from block runs of the transistors (the DAC against code and
cathode voltage, the replica against knee code, current, Vdd2 and temperature, the regulator against
load and Vdd2), then runs the same Vdd2 sweep on the model and on the transistors with the extracted
array, at codes 4, 14 and 24 and both knees. The row model_fit takes the largest difference in laser
current as a share of 12 mA. A fitted parameter that leaves its physical range is held at the edge
of it, so a circuit that has left the model's equations shows as a miss.

| fitted at | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC unit current (mA) | 0.5069 | 0.4657 | 0.5629 |
| DAC output conductance (%/V) | 0.46 | 0.47 | 0.47 |
| replica knee at code 0, 27 C (V) | 0.999 | 1.009 | 0.995 |
| knee step (mV) | 4.97 | 4.98 | 5.02 |
| replica resistance for the laser's 20 ohm (ohm) | 19.6 | 21.8 | 17.6 |
| replica tempco (mV/K) | -2.04 | -1.95 | -2.12 |
| regulator offset (uV) | -23 | -17 | -34 |
| Rt (ohm) | 50.3 | 54.7 | 45.9 |
| model against transistors, worst over Vdd2 (% of 12 mA) | 0.034 | 0.031 | 0.041 |

The fits are from `make dac-linearity` on commit db2cde3 (development run of the model bench at the
three corners, schematic with the extracted array). The model's wake-up time constant is not fitted:
its 0.3 us puts the current within 1% about 1.4 us after the enables rise. The model draws no supply
current. The last row, and the fault below, are from the sign-off run named above. With the planted
fault dac_cascode_bias_short (the cascode bias resistor in dac_bias drawn a tenth long, which puts
the units in triode) the model misses the transistors by 1.5 to 4.1% over the three corners
(4.06% at ss_cold).

The DAC's linearity over every code comes from the fitted bit weights. Without mismatch the groups
of the array are exact multiples of the unit, so the model shows no INL or DNL, and what the table
shows is the absolute gain, which follows the reference current and is not trimmed.

| corner | bit 0 (mA) | gain error at code 24 (%) | worst INL (LSB) | worst DNL (LSB) |
|---|---|---|---|---|
| tt | 0.5069 | +1.38 | +0.0000 | -0.0000 |
| ss_cold | 0.4657 | -6.86 | +0.0000 | -0.0000 |
| ff_hot | 0.5629 | +12.57 | +0.0001 | -0.0001 |

## Layout

![mirror array](img/dac_array.png)

The mirror array is drawn by layout/dac_array.tcl from the kit's sg13_hv_nmos generator. It is a
10 by 10 grid of 11.0 by 27.5 um cells, 158.6 by 265.9 um: an 8 by 8 core of units, copies and
the reference device, closed by a ring of dummy units. Each binary group is placed point-symmetric
about the centre, so the groups of 16, 8 and 4 units have their centroids at the centre and the
pair (d1) sits half a pitch off. The single unit (d0) and the reference device sit side by side
just above the centre. Copy a fills the two left columns of the core and copy b the two right
columns, mirrored about the centre.

Every row has a vss bar of 5 um of Metal1 and Metal2 together, fed at both ends by vertical
spines. A collector of Metal5 and TopMetal1, 24 um wide, runs down the middle of the array with via
stacks to every bar, and the vss pin and tap point sit on it at the reference device, whose source
has its own line to the tap. Each group's drain rises on Metal2 into its own Metal3 track between
the rows and leaves at the right edge, and no drain crosses another group's gates.

The source bars sit inside every unit's gate-source loop, where 1 mV costs about 1% of a unit's
current, and the sign-off extraction (capacitance only) cannot show them. The worst drop from the
tap point to a unit's source at code 24 (12.2 mA in the array) is 0.55 mV, worked by hand from the
drawn geometry and the kit's typical sheet resistances (Metal1 0.110, Metal2 to Metal5 0.088,
TopMetal1 0.018 ohm per square, Via2 to Via4 9 ohm and TopVia1 2.2 ohm a cut): 0.30 mV along the
collector, 0.15 mV in the via stack to the bottom row, 0.02 mV along the bar and 0.09 mV
spreading into the tap. The worst copy sees 0.47 mV. The reference's own line drops about 0.6 mV at
its 100 uA, which works against the units' drop.

The array's own configuration (signoff/dac_array.toml) passes DRC with no violation and LVS with
172 devices matched, and its row array_ratio (each group against 5 x 2^k times the reference, on the
extracted layout) is 0.40, 0.36 and 0.47% at tt, ss_cold and ff_hot against 1% (CI run of .ci/run in
a fresh clone of commit 6c3d532). The planted fault that
wires one unit of the 8 group to the 16 group's drain is caught by LVS.

The benches simulate the array from Magic's extraction with each group of parallel fingers merged
into one device (tools/merge_fingers.py). Magic writes every finger as its own device, which made
the whole-circuit benches four times slower; the merged netlist keeps every wiring capacitance, and
its laser current lies within 0.01% of the schematic's at tt, code 24, where the finger-by-finger
netlist reads 0.23% lower (development runs of one operating point).

## Curves

Laser current against Vdd2 at the three corners (core, vdd2 bench, schematic with the extracted
array):

![laser current against Vdd2](img/vdd2.png)

Rejection of Vdd1 at the typical corner (psrr bench, schematic with the extracted array):

![rejection of Vdd1](img/psrr.png)

Wake-up from power-down at the typical corner, knee 1.3 V (wake bench, schematic with the extracted
array, sequencer in d_cosim):

![wake-up](img/wake.png)

The model against the transistors over Vdd2 at the typical corner (model bench; the lines are the
transistors with the extracted array, the dots the fitted Verilog-A model):

![model against transistors](img/model.png)

The plots are made by `make plots` (tools/plot_curves.py) from development runs on commit db2cde3.

## Simulation notes

The whole-circuit benches (main, wake, pd, iq) run the synthesised sequencer netlist through
d_cosim in Icarus, because the routed netlist as the kit's transistor-level cells takes about
48 minutes for one wake-up (the run named under Sequencer). Each output reaches the level shifters through 2 kohm. The benches
hold the circuit in power-down with the sequencer reset for 0.2 us before pd is released. In
power-down about a hundred inner nodes of the copies' stacks float, so those benches add a 1 Tohm
shunt on every node to let the operating point converge, which adds a few nA in all. The benches
that take operating points and small-signal runs (vdd2, psrr, offset, loop, stray) carry the same
shunt, because without it an operating point at ss_cold took five times longer.

The offset, stray, vdd2, loop, psrr and codestep benches start each operating point from a
nodeset of every core net, taken from the nominal operating point at the same corner, temperature,
Vdd2, code and knee, at the three corners and at the crossings that the project's rows run
(benches/lib/nodesets.spice, written by make nodesets from benches/nodesets.sp). servo_balance
has its own table of the points its search visits (benches/lib/nodesets_servo.spice, from the same
bench with write_ops = 1), because every operating point at a new trim setting otherwise takes
15 to 20 s of gmin stepping (development runs at tt during this work, schematic). A nodeset only
starts Newton's method; the answer is the circuit's own, and the figures are the same to six
digits as from a cold start (every row's value in the CI runs of f31c3c0 and 1fb0292 compared).
Without it every operating point takes about 2,000 iterations of gmin stepping, slowed by the
kit's npn13G2 model (VBIC with self-heating; development decks at ss_cold, in the design-failure
notes), and CI took 2181 s. After a change in the core, make nodesets writes the table again; a
stale entry only makes its runs start cold.

The start bench's power-down operating point at tt and ss_cold converges only through ngspice's
transient fallback since Q1's collector hangs on the diode M8, and signoff notes it. The reference
is fully off in that state, and its start times are those of the earlier circuit within 0.01 us.
A code change in the codestep bench is driven as the sequencer drives it: the bits and filt from
50 ohm sources with 100 ps edges, filt low for 0.3 us from each change.

In main and wake the bench clock stops after 150 cycles (3 us), once ready has risen. Through
d_cosim the clock reaches no analog node, and its edges set the time step; main at ff_hot,
code 4 gave di_pct 0.1407% against 0.14075% with the clock running, in about a quarter of the
time (development runs on ee9cc0d).
