Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was a concrete failing case, worked by hand from the kit's figures; the
plan was changed for each. A second reading of the plan added cases S1 and S2. After the first
circuit, the stray-current budget, the allowed conditions and the drawn array were planned again
and reviewed with the netlists, from schematic runs of the first circuit at seven crossings of the
corners (R10 to R14). The landed design was then read by four reviewers who ran short decks on
CI's own run headers (R15 to R26), and the plan for use in the field and for the stray-null servo
was read against the built netlists (R27 to R31). Findings R23, R25, R26, R28 and R31 concern
parts not built yet (the model at the macro's pins, the array's repairs, the routed sequencer's
bench and the servo's logic), and their rows come with those parts. The last column names the
bench, row or run that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - vrep on the amplifier's non-inverting input makes the loop positive, because M0 inverts.
       Vz starts below vrep, M0 stays off and the sink's 1 mA runs through the laser.
     - breaks vz_offset, pm_reg, main, wake
     - vz drives the non-inverting input, vrep the inverting one
     - loop bench (it reports no margin for a loop whose gain starts near 180 degrees at 1 Hz)
       and offset bench, every corner, and the planted fault erramp_swapped_inputs, which swaps
       the input pair's gates and must fail row pm_reg in every sign-off run
   * - R2
     - A replica of 1.000 to 1.315 V cannot null a 1.3 V knee at 12 mA; M0 then sources 3.35 mA
       through Rt and the quiescent current reads 5.2 mA.
     - breaks i_q, range, npn_vce
     - the replica adds 20 ohm times the DAC current through R_ir = 4 kohm carrying a 1/200
       copy of the DAC current, so vlr is the knee alone
     - iq bench at both knees (tt), main bench's absolute error, wake bench's npn Vce
   * - R3
     - Rejection terms summed in phase give -29.4 dB at code 4 (tt) and -26.5 dB at ss_cold.
     - breaks psrr_vdd1
     - one budget at code 4: Vz path below -52 dB to 10 MHz, DAC path 0.5%/V
     - psrr bench at codes 4, 14, 24 and both knees, every corner
   * - R4
     - A complementary input pair moves its offset as Vdd2 sweeps the common mode; 3 sigma of
       10.6 mV is 6.4% of 2 mA.
     - breaks ilaser_vdd2 on silicon
     - one PMOS pair with its tail on vdd2
     - project row ilaser_vdd2_mismatch: vdd2 bench with 30 mismatch samples at tt
   * - R5
     - The regulator enabled before the DAC bits must sink 3.9 mA from the laser and Rt; the
       amplifier rails and wake-up takes 2.3 us.
     - breaks t_wake
     - sequence reference, mirror with bits, then regulator
     - wake bench at codes 4 and 24, every corner
   * - R6
     - At ss_cold a plain beta multiplier runs at 0.65 of nominal, the sink cannot absorb the
       stray current, M0 cuts off and the loop opens.
     - breaks pm_reg, vz_offset
     - current-tracking replica (R2), CTAT branch in ref_beta, sink 1.0 mA at tt and 0.8 mA
       at least
     - loop and offset benches at every corner with both knees
   * - R7
     - The reference was allowed 1 us to 5% but the wake budget needs 0.5% in 0.4 us.
     - breaks t_wake
     - ref_beta settles to 0.5% within 0.4 us at ss_cold; the sequencer's count follows
     - start bench (prints the 0.5% time too) and wake bench
   * - R8
     - With vddl absent every level shifter keeps its power-up state, so the DAC can come up on.
     - breaks power-down
     - lgood holds every shifter in power-down until vddl passes about 0.8 V
     - pd bench, also run with vddl at 0 V
   * - R9
     - A main run with the sequencer as transistor-level cells takes about 18 CPU-minutes and
       three codes in one deck run in series.
     - threatens CI time
     - main and wake take the code as a condition, one run a code
     - CI time, printed by .ci/run; the whole-circuit benches run the sequencer in d_cosim, and
       make sim-cells runs it once as transistor-level cells outside CI
   * - S1
     - A Miller second stage referenced to vss holds M0's gate still when vdd1 moves; at 10 MHz
       dVz/dVdd1 is about 0.5, +11 dB against -30 dB at 2 mA.
     - breaks psrr_vdd1
     - the amplifier's second stage is a PMOS common-source stage on vdd1 with the Miller
       capacitor around it, so M0's gate follows vdd1
     - psrr bench, every corner
   * - S2
     - Vdd2 2.7 V, Vdd1 2.375 V, 85 C, a 1.0 V knee and code 4 put Vz at 1.78 V, above the
       planned 1.66 V common mode, and leave M0 0.60 V.
     - threatens psrr_vdd1, pm_reg off the locked corners
     - common mode and DAC output to 1.8 V, M0 down to Vsd 0.57 V
     - project rows pm_reg_cross, psrr_vdd1_cross and ilaser_vdd2_cross (85 C and Vdd2 2.7 V at
       each process corner; ``make cross`` runs the ss case alone). The case itself holds: at
       code 4 the margin is 80 deg and rejection -34.0 dB (CI run of commit 178281b,
       schematic). The same corner failed at code 24 with the 1.0 V knee in the first circuit,
       where the stray current exceeded the sink and the loop opened (R10).
   * - R10
     - At ss, 85 C, Vdd1 2.375 V, Vdd2 2.7 V, wcs passives and code 24, the 0.85 mA into Vz was the
       sink's own current with M0 off. The replica error was about 77 mV (1.1 mA), so a sink sized
       to 0.85 + 0.2 mA would leave M0 at 0 mA again.
     - breaks pm_reg_cross
     - the replica error is measured directly and the sink is sized from it
     - stray bench (M0's own current at the sink's balance, with the replica error printed as
       V(vdd2) - V(vrep) against the laser's forward voltage at the DAC current), rows
       sink_margin, sink_margin_cross and sink_margin_mismatch; loop bench at codes 4, 14 and 24,
       rows pm_reg and pm_reg_cross
   * - R11
     - The stray budget converted millivolts through 50 ohm, but the stray closes through Rt and
       the laser's 20 ohm (70.5 ohm). A sink sized from 50 ohm puts i_q at 2.2 to 2.5 mA.
     - threatens i_q
     - budget kept in millivolts at 14 uA/mV, Iq row carries the real sink
     - stray bench, which takes the stray current as the sink's current less M0's; iq bench at
       tt (row i_q)
   * - R12
     - A Vbe multiplier's tempco is proportional to its set voltage, so it cannot follow -2 mV/K
       from 1.000 to 1.315 V (16 mV at 85 C), and forcing it at 1.0 V puts the high knee at
       -2.63 mV/K with 1.45 V of npn Vce.
     - threatens pm_reg_cross, npn_vce
     - a fixed multiplier at -2.0 mV/K in series with temperature-flat knee steps
     - vdd2 and stray benches at -20 and 85 C with knee codes 0 and 60 (rows
       ilaser_vdd2_cross, sink_margin_cross); npn_vce from the wake bench
   * - R13
     - A 1/200 copy at the units' 0.6 um length is 0.6 um wide, and its mismatch (3 sigma 7% at
       code 24) moves the replica by 17 mV, which no row saw.
     - threatens pm_reg and the stray budget on silicon
     - copies built from series stacks of ten unit-length segments, placed inside the drawn array
     - row sink_margin_mismatch: stray bench with 30 mismatch samples at the worst crossing
   * - R14
     - The array's source bar sits inside every unit's gate-source loop (1 mV costs 1%), and a
       capacitance-only extraction shows none of it.
     - threatens the stray budget and the absolute laser current
     - bars fed at both ends on Metal1 and Metal2, a Metal5 and TopMetal1 collector down the
       middle of the array with via stacks to every bar, the tap point at the reference device
       with its source on its own line to it, copies inside the array
     - the worked drop at code 24 in the datasheet (section Layout): 0.55 mV worst from the tap
       point to a unit's source, against 1 mV. It is worked by hand from the drawn geometry and
       the kit's sheet resistances, because the sign-off extraction is capacitance only

Review of the landed design
---------------------------

The signed-off macro was read again for what holds in use: a code changed while ready, many
wake-ups, and every npn13G2 of the macro rather than the replica's alone. The benches and rows
named in the last column were added or changed for these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - A code change while ready (15 to 16, tt, knee 1.3 V) dropped the laser from 7.50 to
       0.08 mA for about 2 us, because the new group's cascode gates drew the filtered cascode
       line from 1.31 to 0.56 V.
     - breaks the macro in use
     - the sequencer's filt output bypasses the mirror-gate and cascode-line filters for 0.3 us
       after each change of the bits, so both recover from the reference branch
     - codestep bench at the three corners and both knees: row codestep_settle (met) and row
       codestep_excursion, which stays open on signoff/pending after three recorded attempts
       (design-failure notes, section In use); the planted fault dac_filter_on_en_reg, aimed at
       codestep_settle; codestep at the 24 crossings (make crossings)
   * - R16
     - Wake-up peaked 20 to 26% above final at code 4 and at 13.75 mA at code 24, ff_hot.
     - threatens the laser
     - the mirror starts with half the code and the full code follows 0.4 us after the
       regulator's enable
     - wake bench's peak_pct, rows wake_peak and wake_peak_low_knee (codes 4 and 24, both knees,
       three corners)
   * - R17
     - Ready rose 1.41 us after release, and at ss_cold, code 4 the current then left the 1%
       band (-1.74%).
     - breaks the meaning of ready
     - ready 40 cycles (0.8 us) after the regulator's enable, and a slow release of the
       replica's bias-filter bypass, whose channel charge had left a 1% tail
     - wake bench's ready_err_pct, rows ready_settled and ready_settled_low_knee
   * - R18
     - ref_beta's Q1 sat at Vce 1.81 V at ss_cold (1.83 V in start-up); only the replica's npn
       were watched.
     - reliability hazard on silicon
     - Q1's collector hangs from c on a diode of twice M6's size, so Vce is about 0.1 V above
       Vbe
     - wake bench's vce_all_max_v, rows npn_vce_all and npn_vce_all_low_knee; start bench with
       a Vce probe at the three corners and 16 crossings (development runs, in the
       design-failure notes)
   * - R19
     - The code was clamped before its register, so a torn sample could register 11111
       (15.5 mA).
     - threatens the laser
     - code registered, then clamped and registered into the bits; the datasheet says that code
       and vlr are launched from clk or changed in power-down
     - the sequencer's self-checking bench (every one of the 32 code patterns while ready, and
       the bits never above 24 at any edge), row seq_bench
   * - R20
     - main took its after-value 2.6 to 3 us after the Vdd2 step, inside a tail of several
       microseconds, so main_all read 0.83% where the settled change is about 0.25%.
     - wrong figure (pessimistic)
     - the tail is the mirror gate relaxing through its 400 kohm filter (about 7.5 us) after the
       step kicks it through the cascode line; main steps Vdd2 at 8 us, takes its after-value
       5 to 9 us later, and gives no figure when either window drifts by more than 0.3%
     - main bench at every corner and code, rows main_typ and main_all
   * - R21
     - sink_margin_mismatch ran at the mildest slow crossing (0.670 mA nominal, against 0.589 mA
       at -20 C and 2.2 V) and predicted the stray current from vrep, missing the amplifier's
       offset.
     - verification gap
     - the stray bench's figure is M0's own current at the sink's balance; the mismatch row runs
       at ss_cold itself, the least of every slow condition run (0.585 mA nominal)
     - rows sink_margin, sink_margin_cross and sink_margin_mismatch
   * - R22
     - CI failed where python3 is the distribution's externally managed interpreter, and took
       1157 to 2181 s on 8 cores.
     - threatens every landing
     - CI installs NumPy, pytest and matplotlib from the distribution into a virtual environment
       of its own, and prints its wall time and the CPU time of its children
     - .ci/run, from the machine's PATH and from /usr/local/bin:/usr/bin:/bin, in a fresh clone
       with an empty HOME
   * - R24
     - The open-loop replica nulls Rt's current only for the bench laser. A real laser's spread in
       series resistance (about 20%) and in the tempco of its forward voltage (about 0.5 mV/K)
       moves the laser current by several percent at 12 mA and more at 2 mA, and at a slow, hot
       crossing the stray current can exceed the class-A sink.
     - the product's main figure in use
     - a stray-null servo mode: a comparator on V(vz) - V(cath) and two signed trims of the
       replica, a knee trim and a slope trim, that the sequencer steps until Rt carries no DC
       current (the analog parts are built; the logic is on the pending list)
     - servo_balance bench at the three corners: lasers 40 mV either way in knee, 20% in series
       resistance and 0.5 mV/K in tempco, pulled into the lasers served, both trims stepped by
       operating points to the balance at codes 4 and 24 and judged at 4, 14 and 24, rows
       servo_balance_stray and servo_balance_m0; row servo_balance_cross at -20 C and Vdd2
       2.2 V (open at ff: one operating point does not converge); all four lasers at both knees
       by make servo-lasers outside CI
   * - R27
     - Swapping the comparator's inputs alone turns a 5 mV raw offset into a 5 mV dead band, in
       which every swap pair gives one decision each way and the count never moves.
     - breaks the servo's 1%
     - servo_cmp has its own signed offset trim (6 bits, about 0.05 mV a step, about 3 mV at
       full scale), for the logic to step on equal decisions of a swap pair
     - servo_cmp bench, 30 mismatch samples at each corner: rows servo_cmp_residual and
       servo_cmp_deadband (within 0.3 mV at three sigma), servo_cmp_step, servo_cmp_range and
       servo_cmp_raw (the trim covers four sigma of the raw offset), servo_cmp_cm at both ends of
       the common mode
   * - R29
     - A trim step appears across Rt at 0.69 of its size, so the comparator's and the filters'
       millivolts cost 20 uA/mV. The first plan's range left 29 mV at ff_hot and code 24, and
       lasers 100 mV off in either direction put Vz at 1.88 V or the cathode at 0.46 V.
     - threatens the 1% and the benches' validity
     - knee step at most 0.6 mV, knee trim at least 80 mV and slope trim at least 35% either
       way, and the lasers served stated by their cathode (0.57 V or above) and Vz (1.8 V or
       below)
     - trims bench, rows knee_trim_range and slope_trim_range at the three corners; servo_balance
       with each laser pulled to the edge of the lasers served where it would leave them
   * - R30
     - A signed trim made of switched string segments is not monotonic (-0.28 to 1.9 mV at the
       mid-scale carry from switch resistance), and a drop-only trim needs a standing half-range
       drop that costs 11 mV of tempco at 85 C with the servo off.
     - threatens the trim's step and the locked stray budget
     - both trims are signed currents switched at vss, steered by their sign onto Rk or R_ir, with
       no switch in the string; at zero magnitude no trim current flows
     - trims bench at the three corners, every carry of both signs: rows knee_trim_step_min,
       knee_trim_step_max, slope_trim_step_min, slope_trim_step_max and trims_zero; every locked
       row judged with both trims at zero; the planted fault replica_knee_sign_swapped, aimed at
       knee_trim_step_min
   * - R32
     - The documents named no bench laser, claimed ready's 1% at every crossing, 28 uA on vddl and
       a current steady under any Vdd2, and gave no supply order.
     - misleads users
     - narrowed to the runs
     - wake, iq, main, wake_cells runs on 43e0c7b; pending items
