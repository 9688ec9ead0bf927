# Design failures

Each entry is a failure met while designing clibias, with its cause and the fix. Figures are from
schematic simulation in development runs of the bench and corner named (the project's benches or
scratch copies of them), made while designing and not repeated by CI unless a row of the sign-off
run says so.

## Reference and mirror DAC

- **DAC copies off by 20 to 60%.** Narrow copy devices (1/200 of a unit) carry far more than their
  width ratio in this kit, from a strong narrow-width effect. The copies are now W 2.6 um, L 3.3 um
  per unit, within 1.5% of the DAC current over 200 at every corner.
- **Mirror gate too slow at L = 1 um.** The array's 26 pF of gate charge could not be charged by the
  50 uA reference within the wake-up budget. The units use L = 0.6 um (about 15 pF).
- **Gate follower out of headroom.** A source follower on the mirror gate or on the cascode bias ran
  out of headroom at ss_cold and was dropped; the cascode bias is self-biased from the reference
  current through a resistor.
- **Settling read as 8 us.** With trapezoidal integration the model currents drifted by about 1% over
  several microseconds while every node held still. The benches use Gear integration.
- **Mirror 4% low at en_reg (ss_cold).** 50 uA had to charge the array's gate and the cascode
  line (about 110 ns), and at en_mir the bits' cascode gates pulled the cascode bias down by
  0.55 V. The DAC bias now runs from en_ref, so the gate and cascode line settle before the bits
  switch, and the reference branch runs at 100 uA (1:5 of a unit).
- **Step when the filter bypass opens (ff_hot, -0.15%).** The bypass switches' charge landed on
  the mirror gate. The PMOS switch's well sits on gref; dummy switches also fixed it but cost
  1 dB of rejection through their gates.
- **DAC path of vdd1 rejection at -24 dB.** The reference's outputs carry about 7%/V of vdd1 ripple
  near 3 MHz (coupling into the beta core's cascode gate), which reached the mirror gate and the
  cascode gate line (tt, psrr bench at -24 dB against -30 dB). Both lines now sit behind 200 kohm
  filters that are bypassed until the regulator is enabled, which brought the DAC path to about
  -41 dB at ss_cold, code 24.

## Regulator

- **Positive feedback risk.** The loop bench reports no margin when the loop gain starts near
  180 degrees, so an amplifier wired with vrep on the non-inverting input cannot pass.
- **Operating point crash with .nodeset.** ngspice 45 crashed in the operating point whenever
  .nodeset was used with the first replica (before the knee steps and the copy stacks). With the
  present core the offset, stray and vdd2 benches take nodesets from benches/lib/nodesets.spice,
  and no crash was met in their runs (see "Benches", whole-core operating points).
- **Replica tempco.** With Nx = 1 the npn's Vbe was 0.78 V at -1.0 mV/K, giving -1.3 mV/K at vlr 0.
  Nx = 10 at about 52 uA puts Vbe near 0.71 V, where the multiplier tracks the laser's -2 mV/K best.
- **First-cut rejection at -21.6 dB.** The Miller stage was weak against its load and bias lines
  moved through drain overlap from nodes that follow vdd1. Fixed with capacitors to vss on the bias
  lines, a cascode on the output sink, a filtered cascode gate line, 16 pF from M0's gate to vdd1,
  Cz of 45.6 pF and series enable switches removed from the bias paths.
- **A longer M0 made 10 MHz worse.** At 600/1.4 um the doubled gate-drain charge cost more gate lag
  than the halved output conductance saved (-33.1 dB). M0 stays at 300/0.7 um.
- **Filtering the sink gate alone made 3 MHz worse.** The reference's ripple on the sink had been
  partly cancelling M0's injection into Vz. A 35 fF feedforward capacitor from the sink gate to
  vdd1 now cancels it deliberately; its size was found by sweep (4 um too small at ff_hot, 6 um too
  large at ss_cold).
- **Replica followed the reference's ripple.** vrep moved 2 mV/V at 1 to 3 MHz through the replica's
  bias sink. A filter on its gate brought that to about -60 dB.
- **Wake-up over 2 us.** The filters added for rejection slowed the regulator's start after en_reg;
  with them the wake-up reached 4.8 us at ss_cold (wake bench, code 4). The 8 pF filters fed from
  10 uA and enabled only at en_mir or en_reg left tails of 1 to 3 us. The amplifier, the sink's
  gate and the replica are now biased from en_ref, their filters are bypassed until en_reg, and
  the filter capacitors are 2 pF with four times the resistance. Wake-up is 1.20 to 1.55 us.
- **Sink too slow at ss_cold.** The sink came up so slowly that M0 cut off and the loop stayed open
  until the sink could absorb the 0.4 mA of stray current. The sink's gate is biased early and the
  sink is connected through a switch in its source with a 0.15 us soft start (0.3 us was worse,
  1.5 us at ss_cold).
- **M0 dead band.** Slewing M0's gate from vdd1 through about 0.8 V with the loop open took 0.2 to
  0.3 us and caused overshoot. While disabled the gate is drawn toward a half-size diode of M0 by
  the amplifier's own output sink (a 2.5 uA pull-down never reached the pre-set point across
  40 pF).
- **Gate dropped 51% on release.** With y held at vdd1, the output sink drove the gate past its
  working point when released. While disabled y is tied to out, so the Miller capacitor starts
  near its working voltage (floating y gave 2.4 and 3.7 us at ss_cold).
- **Source switch weakened the ripple feedforward.** Rejection at ff_hot fell to -32.6 dB. The
  switch is 90 um wide and the feedforward capacitor 3.4 um square.
- **Overshoot at code 4.** The sink's first 1 mA arrives in about 70 ns, faster than M0 follows,
  and the laser current peaked 20 to 26% above its final value at code 4 (CI's wake runs of
  2e095d3). Mended by the sequencer's half-code soft start (see "In use").
- **Loop open at a crossed corner.** At ss, 85 C, Vdd1 2.375 V and Vdd2 2.7 V with the 1.0 V knee
  at code 24, the first circuit let 0.85 mA flow from the cathode into Vz. That was the class-A
  sink's own current with M0 cut off, so the loop bench found no crossover (row pm_reg_cross).
  Worked from the two regulated codes, the replica sat about 77 mV above the laser there. Three
  parts made it up: R_ir is an absolute rppd value (10 to 11% high at wcs and 85 C), the npn's
  Vbe spread, and the multiplier's tempco, which is proportional to its set voltage (about
  -1.7 mV/K at knee code 0 against the laser's -2 mV/K). The single 2.6 by 3.3 um copy devices
  also ran up to 1.5% high.
  First attempt: a boost that compares a 1/30 copy of M0 with 10 uA and mirrors the shortfall
  80 times into extra sink at Vz. It restored 58.5 deg and -32.5 dB at the crossed corner and
  kept every locked figure it was run on, but wake-up at ss_cold, code 24 rose to 2.13 us (2.70 us
  with the boost's filter clamped while disabled), so it was not taken.
  Second attempt, taken: the replica error was attacked at its sources. The copies became series
  stacks of unit-length segments inside the array, which run 0 to 3.4% under the units (so the
  replica errs below the laser, where M0 covers it). The knee code became temperature-flat steps
  in series with a fixed multiplier set to -2.0 mV/K. The sink's bias diode gained a copy of the
  sink's source switch, which had cost 12% of its current. The stray bench then gives a sink margin
  of 0.67 mA at the failing crossing and 0.59 mA at ss_cold (development runs of the stray bench,
  schematic).
- **Copy devices 6% high at 6 um fingers.** Ten series segments with 6 um fingers carried 6% more
  than 1/200 of a unit, from the narrow-width shift. 5.6 um fingers bring the copies within 0 to
  3.4% under the units in the dac bench (tt 98.1%, ss_cold 99.97%, ff_hot 96.6%).
- **Knee steps followed Vdd2.** With the whole multiplier bias flowing through the knee steps, the
  bias sink's output conductance moved the high knee by 3.7 mV over the Vdd2 range (tt, a scratch
  deck of the replica with the reference). A self-biased cascode on the sink brought it to 0.1 mV.
  The bypass switches' on resistance also follows Vdd2 (0.8 mV at knee code 0 with 400 um
  switches), so they are 800 um wide (0.4 mV) and each segment is 10 ohm longer than its share.
- **Multiplier tempco -1.75 mV/K.** At Nx = 10 and about 50 uA the fixed multiplier fell 1.75 mV/K
  at 1.0 V. Four such transistors in parallel lower the current density and the Vbe, which brings
  the multiplier to -1.93 mV/K at tt (-20 to 85 C).

- **Rejection -28.9 dB with the knee steps.** The knee steps turn the reference's ripple on the
  replica's bias into vrep ripple in proportion, so the 1.3 V knee at code 4 fell to -29.6 dB at
  1 MHz (psrr bench, tt, schematic) and -28.9 dB at ff_hot. A filter four times longer in R and
  twice in C brought -34 to -35.8 dB but wake-up at ss_cold, code 4 rose to 3.9 us (2.6 us at
  code 24), because 10 uA no longer charged the larger capacitor before the regulator was
  enabled. Four times the resistance with the old capacitor gives -33.5 dB worst and 1.61 us
  (development runs of the psrr and wake benches on copies of the tree, schematic with the
  extracted array).
- **Operating point failed in the whole-circuit benches.** With the copies as series stacks, about
  a hundred inner nodes float in power-down, and the operating point failed outright (gmin and
  source stepping, then the transient fallback). The whole-circuit benches (main, wake, iq, pd) set a
  1 Tohm shunt on every node (rshunt), which lets it converge and adds a few nA in all. Set for
  every bench, the same shunt made the reference's start bench fail its operating point at ff with
  best-case passives and -20 C (a crossing run), so it stays in the decks that start in power-down.

- **Rejection -24.8 dB at ss, best-case passives, 85 C and Vdd1 2.375 V.** A crossing of the
  corners (make crossings on the circuit of 0633bf4, schematic with the extracted array). The first
  circuit held -31.1 dB there. Two paths add up at this condition.
  At DC the reference's core cascode M2c and its CTAT branch's cascode M5c leave saturation. The
  best-case rppd raises the beta multiplier's current to 20 uA, whose drop in Rp pulls the cascode
  gate b down to 0.61 V, while M5c needs b above c less |Vtp| (c is 1.69 V). The reference current
  then moves 1.8%/V, and the knee steps turn it into vrep at the 1.3 V knee (laser current
  3.4%/V at code 4, an operating-point run of the whole core at that condition).
  Above the loop's crossover, M0's output conductance carries Vdd1 into Vz. With Vdd2 at 2.7 V and
  the 1.0 V knee, Vz sits at 1.78 V and M0 has 0.59 V across it, and Vz took 7.5 mV/V at 4 MHz
  (-26.4 dB at code 4).
  First attempt: Rp from 115.4 to 90 um, which raises b. M2c returned to saturation and the DC
  sensitivity halved, but M5c stayed out and the 4 MHz peak stayed (-31.5 dB at Vdd2 2.2 V,
  -26.3 dB at 2.7 V). Not taken.
  Second attempt: the core's PMOS twice as wide (M3, M4, M3c, M4c 20 um, M5 and M5c 10 um) for a
  lower Vdsat, Rp 95 um, M6 twice as wide so that c falls, and the sum and output cascodes twice
  as wide. Every reference device was then saturated by at least 39 mV at six conditions (tt, the
  locked extremes and three crossings), and the laser's DC sensitivity at the crossing fell to
  0.55%/V. The crossing read -31.3 dB at Vdd2 2.2 V, but at the locked corners the rejection lost
  1.8 dB (-32.2 dB at ff_hot) to a bump from 100 kHz to 3 MHz at the 1.3 V knee: the wider output
  cascodes' drain junctions to the vdd1 well inject ripple into ip_rep, which the knee steps
  carry into vrep. Not taken.
  Third attempt, taken: the output cascodes back at 5 um with Rps 62 um for the same saturation
  margin, and M0 at 1.3 um instead of 0.7 um (560 um wide, so the same overdrive) for a lower
  output conductance, with the feedforward capacitor unchanged. M0 at 1 um needed a 4.6 um
  feedforward capacitor at the crossing, which then overcancelled at tt and ss_cold (-28.8 dB).
  The crossing now reads -31.7 dB (Vdd2 2.2 V) and -31.8 dB (2.7 V), and the locked corners
  -33.0 dB at worst (ff_hot), with the phase margin at 64.7 deg and wake-up at 1.63 us (signoff
  sim of the psrr, loop and wake benches on 49473dd, schematic with the extracted array).

## In use

Figures in this section come from development runs of `signoff sim` with the named bench at the
named corner, on copies of the tree (schematic blocks with the extracted array), unless a CI run
is named.

- **Code change while ready dropped the laser to 0.08 mA.** A group's cascode gates (about 2.2 pF
  for the 16 group) take their charge from the filtered cascode line, which held 2.4 pF behind
  200 kohm, so the line fell from 1.31 to 0.5 V and recovered with a time constant of over 1 us.
  With an ideal line and an unfiltered mirror gate, two more causes showed (codestep bench, tt,
  knee 1.3 V): a group's units switch between triode and saturation, and the change of their gate
  charge kicks the mirror gate by up to 30 mV (4 to 24 peaked 27% high), and at the major carry
  (15 to 16) the four small groups switch off before the large one is on, a dip to 1.6 mA. Both
  are in the nature of a binary mirror DAC whose groups are switched at their cascode gates.
  First attempt, taken: filt, a sequencer output, bypasses the mirror-gate and cascode-line
  filters for 0.3 us after each change of the bits, so both recover from the reference branch.
  The laser current then settles to 1% within 0.22 to 0.27 us at every corner and both knees,
  but the excursion outside the two codes' currents is 82 to 86% (dips while the new group's
  gates draw the line down). Second attempt: 30 pF on the cascode line, 16 kohm for the same
  pole, and the line filter held in during code changes. The excursion was 75% and settling
  slowed to 0.86 us, because the line recovered through 16 kohm. Not taken. Third attempt:
  bit switches scaled with their group, for equal turn-on and turn-off times. The faster
  switching drew the line down harder, 94%. Not taken. The settling row is met, and the
  excursion row stays open. Only steering each group's current between the cathode and a dump
  while it changes, with the unit drains held still, removes the carry glitch, and that needs
  per-group steering devices, their gate drives and more sequencer phases.
- **Wake-up peaked 20 to 26% at code 4.** See the overshoot note under "Regulator". First attempt:
  a slower sink soft start (0.5 us) and a 2 mA pre-set of M0 through a resistor while the
  regulator is off. The pre-set left Vz 140 mV above the replica, and on release the amplifier's
  strong pull-up slewed M0 off, a 40% peak (tt, code 4). Second attempt: the regulator enabled
  60 ns after the mirror, with a code ramp. The amplifier's bias lines, charged from 10 uA, had
  not settled, and the current fell to -35% with a tail of microseconds. Third attempt: the sink
  enabled with the reference and M0 pre-set from a mirror of the sink. On release, the second
  stage's share of the pre-set current drove the gate up by 0.2 V, and ss_cold peaked 11%.
  Taken: the sequencer enables the mirror with half the code and steps to the full code 0.4 us
  after the regulator's enable, so the sink's turn-on and the regulator's trim of the stray
  current happen at half current, and the last step approaches from below. The peak is 1.25% at
  worst and t_wake 1.69 us (wake bench, three corners, both knees, codes 4 and 24, full sign-off
  run on 6db64c0).
- **Tail of 1% after the regulator's enable.** The replica's bias filter is bypassed until the
  regulator is enabled, and the bypass switch released its channel charge onto the filter
  capacitor as it opened. That moved the knee steps' bias by about 1% and the laser current by up
  to 1.5% at code 4, decaying with the filter's 0.8 us, so ready could rise outside the 1% band
  (-1.74% at ss_cold in CI's wake run of 2e095d3). First attempt: a half-size dummy switch driven
  the other way. It removed the tail, but its gate sits at vdd1 while the regulator runs and
  couples vdd1 ripple into the bias line, and rejection fell to -29.9 dB at ff_hot (full sign-off
  run on 4d4839f, -33.0 dB before). Taken: the bypass's gate falls through 100 kohm and 1 pF, so
  the switch opens over about 0.1 us and its charge leaves through the diode side. Rejection is
  -33.0 dB at ff_hot again, and the worst error from ready on is 0.63% (wake bench, three corners,
  code 4, both knees). The RC release was not run at the crossings. With slow transistors,
  worst-case passives and 85 C, code 4 and the 1.3 V knee, the current is still 1.09 to 1.35% from
  final when ready rises (wake bench at the four supply pairs on 43e0c7b). Not mended, and on the
  pending list.
- **A softer laser junction drives a stray current.** The replica is a knee plus a linear 20 ohm
  term and matches only a junction as sharp as the bench laser's (ideality 0.2). With a plain
  diode of ideality 1 at the same knee, series resistance and tempco, the wake-up at code 4 peaks
  5.4 to 6.1% at tt and ff_hot, and with slow transistors, worst-case passives and 85 C it takes
  2.26 to 2.36 us at the 1.0 V knee (wake bench on a copy of 43e0c7b with the laser's ideality
  set to 1). Not mended, and on the pending list. The datasheet names the bench laser behind every
  figure.
- **The reference's npn at Vce 1.81 V.** Q1's collector sat at Vbe plus M6's Vgs, 1.81 V at
  ss_cold, and a slow Vdd1 ramp took it to 2.13 V, because c follows vdd1 while M6 is in triode.
  A diode of twice M6's size now hangs Q1's collector from c, so Vce is about 0.1 V above Vbe:
  0.87 V steady at ss_cold and 1.23 V at worst in a ramp at a crossing (start bench with a Vce
  probe, 16 crossings). The CTAT loop's overshoot rose from 0.3 to 1.3% from the small pole at the
  collector.
- **A torn code sample could reach 15.5 mA.** The code was clamped before its register, so a code
  sampled inside its setup window could register 11111. The code is now registered, then clamped
  and registered again into the bits, one clock later.

## Stray-null servo

Figures here come from development runs of `signoff sim` with the named bench on the named
corner (schematic blocks, the array extracted), unless a CI run is named.

- **The comparator's latch stalled at its balance point.** A fast StrongARM latch sat with about
  50 uA through it, because gear integration takes long steps near the balance and damps the
  regeneration. Its tail is now weak (1 um by 2 um) and each output carries 37 fF, so regeneration
  takes a few ns, and three resistor-loaded stages (gain about 740) come ahead of it.
- **Thresholds tenths of a millivolt off under a ramp.** The first preamplifier lagged by over
  100 ns (long rppd loads with their own capacitance, Miller load, one high-impedance stage), so
  a ramped input was read late. Narrow rppd loads and three short stages bring the delay to about
  40 ns, and the bench clocks at 100 ns.
- **Offset trim not monotonic at 31 to 32.** Equal switches under every unit degenerated the large
  bits. The switches now grow with their bit (m = 2^k).
- **Offset-trim range spread by 10% over mismatch samples.** A 1 um by 1 um PMOS fed the trim's unit
  diode. It is now 3 um by 4 um.
- **Operating points of the comparator needed gmin stepping**, and at ss its holding latch
  settled midway. The bench refreshes its nodesets from its first operating point.
- **A clock edge stepped over.** ngspice dropped the breakpoint at the end of a pulse edge, from
  rounding in its period arithmetic. The bench's ramp corners sit 1 ns before each clock edge.
- **Timestep too small at ibias** in one or two of 30 samples. 1 pF on the bias pin, KLU and a
  1 Tohm shunt on every node in the bench removed it. KLU then stopped the same way at two
  crossings (ff, -20 C, Vdd2 2.2 V, both Vdd1; make crossings during this work), and without it
  the 90 samples and both crossings run (development runs of signoff sim), so the bench uses the
  default solver.
- **Thresholds quantised to 0.01 mV.** `$&` keeps six digits, so the bench drives the difference
  from its own small-valued source and keeps its state in the const plot; it destroys each plot
  after use, since dozens of kept plots slowed the control language tenfold.
- **Trim sign switches in the diode's path starved the trims.** In series with the trim diode they
  dropped 1.2 V at ss and -20 C (knee range 37 mV, slope range 20%). The sign now steers the
  diode's gate to one of two output pairs, and its switches carry no current.
- **Short bit switches leaked.** 0.45 um switches leaked 5 pA each at 85 C, and the zero-trim
  shift was 28 uV. 1 um switches leak 0.4 pA, and the shift is 2 uV (trims bench, ff_hot).
- **The trims moved with Vdd2.** 2 um units change about 11% a volt in weak inversion, so full
  trims moved Vlr by up to 18 mV over Vdd2. A cascode on each array and 16 um NMOS for the
  reference and sinks bring it to 3.5 mV at tt (5.1 mV at ss_cold, vlr 60, code 24, both trims at
  full positive scale). The servo's tracking is meant to take out the residual once its logic is
  built; with the trims at zero nothing moves.
- **Positive and negative trim paths unequal.** With 2 um output mirrors the positive path's gain
  was 18% above the negative one and the multiplier's current moved by 2%. Longer mirrors bring
  that to 0.2 to 0.3%.
- **Operating points at a new trim setting need gmin stepping.** Every whole-core operating point
  at nonzero trims took 15 to 20 s of gmin stepping at tt, where the zero-trim point takes 1 s from
  its nodeset. Nodesets taken at zero trim, at trims of 1, or at trims near the target (100 and 40
  against 130 and 50) did not bring direct convergence, nor did alter without a reset, a larger
  iteration limit, source stepping or the transient operating point. A dc sweep of the knee trim
  with the bits switched at whole codes fell back to gmin stepping at many points and did not
  finish in 10 minutes. The trims bench therefore sweeps a point index on the replica alone, with
  ten linear sub-steps between codes, and servo_balance takes few operating points: Newton steps
  from the trims' nominal sensitivities, corrected by Broyden's rule, converge in two or three
  steps, and make nodesets records the bench's own points, so that CI starts each one near its
  answer.
- **A cold operating point failed at one trim setting.** At ff_hot, knee 1.3 V, the point at knee
  trim 23 and slope trim 108, code 4, failed gmin stepping, source stepping and the transient
  operating point (trouble at the reference's npn), while 24 and 108 converged. It failed with
  ngspice's KLU solver, which had been taken for 7 to 15% less time, and converges with the default
  one (f = -0.097 mV), so no bench uses KLU. A failed point
  leaves the last plot in place, and the search read its stale value and wandered. The nodesets
  of the servo bench now hold, for each laser and code, the point at zero trim and one at the trims
  found, and every trimmed point starts from the latter; make nodesets runs the bench twice, the
  second time from the first pass's table, and writes only points that converged.
- **A zero-trim point that does not converge at one crossing.** At ff, -20 C and Vdd2 2.2 V
  (both Vdd1), the knee-1.0 V laser at the low edge of its spread (0.96 V, 16 ohm, 1.5 mV/K)
  sits far below the untrimmed replica; at code 4 V(vz) - V(cath) is -47 mV with M0 near
  cut-off, and the point at code 24 fails gmin stepping, source stepping and the transient
  operating point, so the run gives no figure (servo_balance at the twelve crossing-row
  conditions, during this work). First attempt: the core's nodeset table included ahead of the
  servo's, so that a point the servo's table does not hold starts from the nominal laser's
  point; the other conditions kept their figures, and this one still failed. The case is kept as
  the row servo_balance_cross and stands on the pending list.
- **Newton steps from a clipped error.** Where the replica sits far from a laser at the edge of the
  lasers served, M0 cuts off at zero trim and V(vz) - V(cath) sticks near -52 mV (the sink's
  current times Rt), which says nothing of the trims. Broyden's update from such a step spoiled the
  Jacobian. The update is now skipped when M0 carries under 0.1 mA at either end of a step.
- **A load on the comparator's output broke the model bench.** The bench drive put 5 fF on the
  decision line, and the model's Verilog-A deck, which includes the drive but not the core, had a
  node with only a capacitor on it (singular matrix; full sign-off run during this work). The
  load was dropped: the core's own wire load is on that line.

## Logic interface

- **lgood drew 0.41 uA at ff_hot** with four 10 um pull-ups in series; six bring it to 0.27 uA.
- **Icarus warnings from the cell models.** Icarus parses the kit's specify blocks even under
  -gno-specify and printed 68 'sorry' lines about ifnone edge paths. The co-simulation build now
  compiles a copy of the cell models without them (tools/strip_specify.py), keeping the timing
  checks' delayed nets as plain links; the wake bench at tt, code 24 gives the same t_wake with
  either build.
- **Transistor-level sequencer too slow.** 3 us of the sequencer alone took 4.5 CPU-minutes with a
  1 ns step and 19 minutes with 50 ps. The whole-circuit benches run the same synthesised netlist
  through d_cosim in Icarus.
- **Yosys reported every output undriven** until the cells' Liberty was read with read_liberty -lib.
- **splitnets -ports escaped the port names.** The first netlister split the buses itself. The
  transistor-level netlist now comes from OpenROAD's write_cdl of the routed sequencer, and the flow
  script drops the buses' brackets.
- **DAC bits from an AND of two flip-flops.** The first sequencer gated the registered code with
  the mirror's stage flop, so a code change on the edge that enabled the mirror could glitch the
  bits. The bits are now flip-flops of their own, loaded with the code clamped to 4..24 while the
  mirror is on. The zero-delay bench cannot see such a glitch, so the structure itself was changed.

## Benches

- **Python in CI.** With a PATH of the system directories alone, python3 is the distribution's
  3.13, which is externally managed, and pip refused to install, so CI failed. CI now installs
  NumPy, pytest and matplotlib from the distribution and makes a virtual environment of its own on
  top of them.

- **d_cosim after reset.** A control-section `reset` re-creates the co-simulation with no ports, and
  a second d_cosim instance in one run gets none either. Benches with the sequencer run one
  transient and one sequencer.

- **Operating points slow at ss_cold.** An operating point of the whole core took 27 s at ss_cold
  and 5 s at tt, with the same 1,700 to 2,700 Newton iterations. Sparse 1.3's factor time grew
  twentyfold at -20 C, where the floating inner nodes of the off stacks leave the matrix nearly
  singular, and the 30 offset samples at ss_cold were a third of CI's time. The benches that
  take operating points or small-signal runs (offset, stray, vdd2, psrr, loop) now set the same
  1 Tohm node shunt as the whole-circuit benches, which brings ss_cold to 6 s and moves the
  offset by 0.01 uV. KLU gave the same speed and the same values, but the kit's own notes warn
  that it does not suit every analysis, so it is not used.
  Stepping the DAC code, the knee code and the bench laser's knee with alter instead of
  alterparam and a reset saved the netlist's re-reading (about 2.4 s at tt) and cut the spec
  check from 1924 to 1616 s, with the same figures to six digits at tt. But at ss_cold one offset
  sample in 30 (sample 22) then failed its operating point outright (CI run of 1b28fd2), where a
  reset before every condition had converged. The cause was not found in the time left, and the
  benches went back to a reset for every condition.

- **CI over 30 minutes: every whole-core operating point needed gmin stepping.** With the
  extracted array and every row in place, CI took 2181 s (CI run of f31c3c0), 14,700 CPU-seconds
  of it in the spec check; the mismatch samples of offset, vdd2 and stray were 8,600 of them. Each
  operating point took about 2,000 Newton iterations of gmin stepping, and a Vdd2 sweep at ss_cold
  fell back to it at many of its points, even on 10 mV steps. The cause is the kit's npn13G2 (VBIC
  with self-heating): one diode-connected device at 13 uA takes about 200 iterations to its first
  point (about 15 with self-heating off), the reference's CTAT branch alone fails continuation,
  and the whole core with ideal Gummel-Poon devices in place of its five npn continues without
  gmin stepping (development decks at ss_cold, mismatch sample 22). Partial nodesets, source stepping, the transient operating point
  (optran), a larger iteration limit and self-heating off each left the gmin stepping in place
  or made it longer. A nodeset of every core net from the nominal operating point at the same
  corner and condition brings each point to about 15 iterations with the same figures to six
  digits; at 27 and 85 C the array's inner nets must be in it too. benches/lib/nodesets.spice
  holds such points for the conditions of the mismatch rows (make nodesets, tools/nodesets.py):
  an offset sample went from 50 to 73 s to 8 to 9 s, a vdd2 sample from 66 to 10 s and a stray
  sample from 47 to 9 s (development runs of signoff sim with the benches and table of 665ad31,
  2 samples a corner, schematic with the extracted array). A stale table costs time, not
  accuracy: a point it does not hold starts cold. With the table, and dac_array's
  sign-off run beside clibias's, CI took 1157 s (CI run of 1fb0292: spec check 964 s and 7,300
  CPU-seconds, main's nine transients the largest share at 1,420), with every row's value the
  same as before to the digit printed but one stray sample's sink margin, 1 in the sixth digit.

- **main read 0.83% where the settled change was 0.28%.** The bench took its after-value 2.6 to
  3 us after the Vdd2 step. The 0.5 V cathode step lifts the cascode line by 43 to 86 mV, and the
  line pulls the mirror gate, which relaxes through its 400 kohm filter with about 7.5 us
  (ss_cold, code 24: 11.538 mA at 8 us, 11.494 mA at 20 us and 11.496 mA at 30 us, scratch runs
  of main to 30 us). main now steps Vdd2 at 8 us, takes its values over 7 to 8 us and 13 to
  17 us, and gives no figure when either window's halves differ by more than 0.3% of the code's
  current. It reads 0.40% at ss_cold, code 24, and the run takes about 180 CPU-seconds instead
  of 98.
- **Sink margin predicted, not measured.** The stray bench divided the replica error by Rt and
  the laser's resistance, which misses the amplifier's offset (one mismatch sample read 0.616 mA
  where M0 carried 0.582 mA). Its figure is now M0's own current at the sink's balance.

- **The start bench's operating point fell back to a transient.** Since Q1's collector hangs on
  M8, the power-down operating point of the start bench at tt and ss_cold converges only by
  ngspice's transient fallback, and signoff notes it. Shorting M8 in a scratch copy of the deck
  brought back source stepping. A clamp on Q1's collector in power-down did not, and it made the
refloop bench fall back too (full sign-off run on f86650d), so it was taken out. Every node
  of the reference is clamped or off in that state, and the start times are those of the old
  circuit within 0.01 us (0.29 us at ss_cold), so the fallback is kept and written down here.

- **The code-step fault was caught only as a voided run.** With the filters never bypassed, the
  codestep bench's settling measure found no crossing and signoff voided each run, which counts as
  a miss of the row but gives no figure. The bench already printed 1000 us for a step that never
  settles, so the codestep and wake benches now list such measures in may_fail, and the planted
  fault dac_filter_on_en_reg reads 1000 us (a scratch copy with the patch, tt, knee 1.3 V).

- **A model fit that stopped gave no figure.** The first model bench exited with an error when a
  fitted parameter left its physical range. A planted circuit slip that drives the DAC's units into
  triode then read as a run that gave no value, which is not a miss of the row. The fit now holds
  such a parameter at the edge of its range and says so, and the comparison with the transistors
  shows the miss (err_fs_pct 1.5 to 4.1% with the slip, development runs at the three corners).

- **CI over budget with the servo's analog parts.** The comparator (81 devices), the two trims (84
  more in the replica) and six more shifters made every core operating point, reset and time
  point dearer: an offset run went from 7.9 to 13.4 s at tt on an idle machine (ee9cc0d against
  the first cut of this work), and mulloop from 28 to 165 s, all of it device evaluation at the
  same time points. CI on 90472cb took 1472 s and 8511 CPU-seconds. The loop and psrr benches had
  never used the nodeset table (twelve points of gmin stepping a run, 113 s a run), nor had the
  model's core sweeps (93 s a corner) or the crossing rows of the stray, loop and psrr benches;
  they now do, and take 15 to 30 s. main and wake stop their bench clock once ready has risen,
  main's quiet time points may be 100 ns apart, and the offset bench takes codes 4 and 24 at
  each knee (code 14 was never its worst case). CI on 8f40643 then took 846 s and 5087
  CPU-seconds (1.41 CPU-hours) on a quiet machine. The run on 90472cb had development runs beside
  it on the same cores, which stretch every process's CPU time, so its 8511 CPU-seconds overstate
  the cost; CI's time is judged from the quiet run. Each
  change gave the same figures within a few parts in 10^4 at the corners run (development runs
  named in the datasheet's simulation notes). KLU was tried for 7 to 15% less time and dropped,
  because one servo_balance point did not converge with it.
