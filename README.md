# clibias

clibias is the laser-bias hard macro of a VCSEL transmitter on IHP SG13G2. A binary-weighted NMOS
mirror DAC sinks 2 to 12 mA (0.5 mA steps) from the laser cathode, and a series regulator holds the
back-termination node Vz at Vdd2 minus the voltage of a Vbe-multiplier replica. The replica is set
to the laser's knee and adds the laser's 20 ohm drop from a 1/200 copy of the DAC current, so Vz
sits near the cathode voltage at every code, the 50 ohm termination carries only the stray current
that the replica's error drives (up to 0.74 mA at ff_hot, code 24, in the stray bench of the
sign-off run named below), and the laser current stays put while its anode supply Vdd2 moves
slowly. This is the pseudo-balanced regulator of "SiGe Driver Circuit for Short-Reach Applications
and Beyond" (Section III-B) with a current-tracking replica. The replica's knee code is a string of
temperature-flat steps in series with a fixed multiplier that falls about 2 mV/K like the laser, so
it tracks the laser at every knee. For lasers that differ from the bench laser, the core also
carries the analog half of a stray-null servo: a clocked comparator across the termination and two
signed trims of the replica (a knee trim and a slope trim), whose logic is still to come, so the
macro holds them off.

```
  vdd2 ──┬───────────────────────────────────┬──────── laser anode
         │                                   │   (bench model)
   ┌─────┴──────┐                             └── cath (laser cathode)
   │ Vbe mult.  │ vlr[5:0]                         │          │
   │ npn13G2    │                                  │          │
   ├────────────┤            ┌────────┐ gate ┌─────┴─┐  Rt    │
   │ R_ir 4 kohm│ vrep ─────►│-erramp │─────►│  M0   ├─/\/\───┤
   └─────┬──────┘      vz ──►│+       │      │ vdd1  │  50    │
         │ I_dac/200         └────────┘      └───┬───┘        │
  ref_beta ─► mirrors         Cz ═╪═ vz ─────────┤ class-A    │
  (vdd1)      │                                  ▼ sink       │
              └─► dac_bias ─► dac_array (31 units of 0.5 mA) ◄┘
  vddl: seq (SystemVerilog, sg13g2_stdcell) ─► lshift x20 ─► enables, codes, servo controls
  lgood holds every shifter in power-down while vddl is absent
```

## Results

Every locked row of the specification and the project's own rows, from the sign-off run named below
(`signoff run signoff/clibias.toml`), which ends SIGNOFF OPEN: every locked row is met and every
planted fault caught, and two project rows are missed and stand in signoff/pending with the servo's
logic, which is not built yet: codestep_excursion, and servo_balance_cross, whose run at ff, -20 C
and Vdd2 2.2 V gives no figure because one operating point does not converge. A code change while
ready settles to 1% within 0.27 us, but a change that switches groups off and on together takes the
laser current far outside the two codes' currents for up to 0.17 us (the datasheet's Programming
section, and the design-failure notes for the three attempts). The mirror array (dac_array) is
drawn, and every bench simulates it from its capacitance extraction, so every row on the whole
circuit (ilaser_vdd2 among them) is judged with the extracted array. The other blocks are schematics
with estimated wire loads. model_fit compares the fitted Verilog-A model with those transistors. The
array's own configuration (signoff/dac_array.toml) adds DRC, LVS and the row array_ratio on the
array alone, and ends SIGNOFF PASS. signoff/pending also holds the FFE tail DACs, which the
specification leaves to later work, and a laser with a softer junction than the bench laser, with
which the wake-up misses its limits (development runs on a copy with a plain diode, described in the
datasheet with the bench laser). The stray-null servo's analog parts (servo_cmp and the replica's
two trims) are built and judged by the servo_cmp, trims and servo_balance benches; every other row
is judged with the comparator off and both trims at zero, as the macro holds them until the servo's
logic is built. Outside CI, `make crossings` runs each block's shortest bench at the crossings of
the corners, where every figure holds but the code step's excursion and one servo balance (row
servo_balance_cross, pending). Its wake-up runs predate the replica's RC release, and with the
present circuit ready's 1% fails with slow transistors at 85 C (development runs of the wake bench
on 43e0c7b, up to 1.35%, pending). `make sweep-rejection` runs the rejection at every code. The
datasheet (doc/datasheet.md) has the figures at each corner, at the crossings and at every code.

The whole-circuit benches (main, wake, pd and iq) run the synthesised sequencer netlist through
ngspice's d_cosim in Icarus. The analog blocks and level shifters are transistors in every bench.
ip/clibias.spice, the macro with the routed sequencer as the kit's transistor-level cells, wakes in
`make sim-cells` (48 minutes beside other runs, outside CI) within 1 ns of the co-simulated
wake-up (a development run on commit 43e0c7b, schematic with the extracted array). The codestep
bench drives the core's bits and filt directly, as the sequencer does.

<!-- results table: generated by tools/results_table.py, do not edit -->
Run: the CI run of f388f61 (.ci/run in a fresh clone, 2026-12-21).

| row | limit | unit | worst | where | from | status |
|---|---|---|---|---|---|---|
| ilaser_vdd2 | at most 3 | % | 0.2792 | ss_cold | schematic, dac_array extracted | met |
| psrr_vdd1 | at most -30 | dB | -33.24 | ff_hot | schematic, dac_array extracted | met |
| vz_offset | -25 to 25 | mV | -6.185 | ff_hot, 3sigma of 30 samples | schematic, dac_array extracted | met |
| pm_reg | at least 45 | deg | 64.01 | ff_hot | schematic, dac_array extracted | met |
| t_wake | at most 2 | us | 1.686 | ss_cold code=24 | schematic, dac_array extracted | met |
| i_pd | at most 5 | uA | 0.2838 | ff_hot | schematic, dac_array extracted | met |
| i_q | at most 2 | mA | 1.705 | tt | schematic, dac_array extracted | met |
| psrr_100m | at most -20 | dB | -30.95 | ff_hot | schematic, dac_array extracted | stretch, met |
| dac_headroom | at least 99 | % | 99.39 | ff_hot | schematic, dac_array extracted | met |
| npn_vce | at most 1.6 | V | 1.102 | ss_cold code=4 | schematic, dac_array extracted | met |
| main_typ | at most 3 | % | 0.3054 | tt code=24 | schematic, dac_array extracted | met |
| main_all | at most 3 | % | 0.418 | ss_cold code=24 | schematic, dac_array extracted | met |
| ref_start | at most 1 | us | 0.3053 | ss_cold | schematic, dac_array extracted | met |
| model_fit | at most 0.5 | % | 0.04122 | ff_hot | model against the transistors (schematic, dac_array extracted) | met |
| seq_bench | at most 0 | count | 0 | tt | RTL and gate-level netlist in Icarus | met |
| seq_setup | at least 0 | ns | 8.231 | tt | routed layout, OpenROAD | met |
| seq_hold | at least 0 | ns | 0.1553 | tt | routed layout, OpenROAD | met |
| seq_route | at most 0 | count | 0 | tt | routed layout, OpenROAD | met |
| ilaser_vdd2_mismatch | at most 3 | % | 0.2617 | tt sample 5 | schematic, dac_array extracted | met |
| pm_reg_cross | at least 45 | deg | 64.01 | ff_hot temp=85 vdd2=2.7 | schematic, dac_array extracted | met |
| psrr_vdd1_cross | at most -30 | dB | -32.58 | ss_cold temp=85 vdd2=2.7 | schematic, dac_array extracted | met |
| ilaser_vdd2_cross | at most 3 | % | 0.2287 | ff_hot temp=85 | schematic, dac_array extracted | met |
| sink_margin | at least 0.2 | mA | 0.5852 | ss_cold | schematic, dac_array extracted | met |
| sink_margin_cross | at least 0.2 | mA | 0.5852 | ss_cold temp=-20 vdd2=2.2 | schematic, dac_array extracted | met |
| sink_margin_mismatch | at least 0.2 | mA | 0.3978 | ss_cold sample 20 | schematic, dac_array extracted | met |
| codestep_excursion | at most 5 | % | 85.79 | ff_hot vknee=1.3 | schematic, dac_array extracted | pending |
| codestep_settle | at most 1 | us | 0.2698 | ss_cold vknee=1.0 | schematic, dac_array extracted | met |
| wake_peak | at most 5 | % | 0.9234 | ff_hot code=4 | schematic, dac_array extracted | met |
| wake_peak_low_knee | at most 5 | % | 0.978 | ff_hot code=4 vknee=1.0 | schematic, dac_array extracted | met |
| ready_settled | at most 1 | % | 0.7541 | ss_cold code=4 | schematic, dac_array extracted | met |
| ready_settled_low_knee | at most 1 | % | 0.4485 | tt code=4 vknee=1.0 | schematic, dac_array extracted | met |
| npn_vce_all | at most 1.6 | V | 1.102 | ss_cold code=4 | schematic, dac_array extracted | met |
| npn_vce_all_low_knee | at most 1.6 | V | 1.104 | ss_cold code=4 vknee=1.0 | schematic, dac_array extracted | met |
| ref_ctat_overshoot | at most 23 | % | 1.309 | ff_hot | schematic, dac_array extracted | met |
| replica_overshoot | at most 23 | % | 0.008725 | tt | schematic, dac_array extracted | met |
| servo_cmp_residual | -0.3 to 0.3 | mV | -0.1322 | tt, 3sigma of 30 samples | schematic, dac_array extracted | met |
| servo_cmp_deadband | at most 0.3 | mV | 0.1251 | ss_cold, 3sigma of 30 samples | schematic, dac_array extracted | met |
| servo_cmp_step | at most 0.15 | mV | 0.08368 | ff_hot sample 27 | schematic, dac_array extracted | met |
| servo_cmp_range | at least 2.7 | mV | 2.705 | ss_cold sample 15 | schematic, dac_array extracted | met |
| servo_cmp_raw | at most 0.675 | mV | 0.5533 | ff_hot, sigma of 30 samples | schematic, dac_array extracted | met |
| servo_cmp_cm | -0.3 to 0.3 | mV | -0.05044 | tt cm=0.55 | schematic, dac_array extracted | met |
| servo_cmp_iq | at most 35 | uA | 30.88 | ff_hot | schematic, dac_array extracted | met |
| servo_cmp_off | at most 10 | nA | 0.3721 | ff_hot | schematic, dac_array extracted | met |
| knee_trim_step_min | at least 0.3 | mV | 0.4415 | ff_hot | schematic, dac_array extracted | met |
| knee_trim_step_max | at most 0.6 | mV | 0.5141 | ss_cold | schematic, dac_array extracted | met |
| knee_trim_range | at least 80 | mV | 112.7 | ff_hot | schematic, dac_array extracted | met |
| slope_trim_step_min | at least 0.05 | % | 0.3683 | ss_cold | schematic, dac_array extracted | met |
| slope_trim_step_max | at most 0.5 | % | 0.3998 | ff_hot | schematic, dac_array extracted | met |
| slope_trim_range | at least 35 | % | 46.78 | ss_cold | schematic, dac_array extracted | met |
| trims_zero | at most 10 | uV | 2.026 | ff_hot | schematic, dac_array extracted | met |
| servo_balance_stray | at most 1 | % | 0.5913 | ff_hot | schematic, dac_array extracted | met |
| servo_balance_cross | at most 1 | % | none |  |  | pending, not measured |
| servo_balance_m0 | at least 0.2 | mA | 0.9076 | ss_cold | schematic, dac_array extracted | met |
<!-- end of results table -->

## Using it

| port | kind | range | use |
|---|---|---|---|
| vdd1 | supply | 2.375 to 2.625 V | reference, DAC bias, amplifier second stage, M0, lgood |
| vdd2 | supply | 2.2 to 2.7 V | laser anode, replica, amplifier input pair, Vlr level shifters |
| vddl | supply | 1.08 to 1.32 V | sequencer, level-shifter inputs |
| vss | ground | | |
| cath | analog | 0.57 to 2.7 V | laser cathode, DAC output, far end of Rt |
| clk | 1.2 V input | 50 MHz | sequencer clock |
| rst_n | 1.2 V input | | asynchronous reset, active low |
| pd | 1.2 V input | | power-down, active high, asynchronous |
| code[4:0] | 1.2 V input | 4 to 24 | DAC code, 0.5 mA a step |
| vlr[5:0] | 1.2 V input | 0 to 63 | replica knee, 1.000 V + 5 mV a step at 27 C |
| ready | 1.2 V output | | rises a fixed 1.81 us after release. At the sign-off corners the laser current and Vz are then within 1% of final, while with slow transistors at 85 C the current can still be up to 1.35% away |

Program vlr once to the laser's knee at 27 C (the voltage at 6 mA less 20 ohm times 6 mA), set code,
and release pd with the clock running once vdd1 and vdd2 are within their ranges. ready counts clock
edges from the release and does not watch the current, so after an earlier release it can rise while
the current is still settling. The sequencer enables the reference, the mirror with its bits (half
the code at first) and then the regulator, steps to the full code 0.4 us later, and raises ready
1.81 us after release (wake bench, sign-off run named above). Every figure here is taken with the
bench laser of benches/lib/laser.spice as the load, whose junction the datasheet describes. A code
outside 4 to 24 drives the nearer end. A new code while ready reaches the DAC on the second clock
edge and settles to 1% within 0.27 us, but a change that switches groups off and on together (15 to
16, 4 to 24) dips the laser current for up to 0.17 us (codestep bench; the datasheet's Programming
section names the runs). code and vlr must be launched from clk, or changed in power-down.

## Tools

The project needs ngspice 45, OpenVAF (the Verilog-A model), Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (the sequencer's flow), Magic (the array's layout
script), KLayout (the layout's picture), Python 3 with NumPy, pytest and matplotlib, the IHP
SG13G2 kit under $PDK_ROOT, and the machine's `signoff` command. CI takes Python and its packages
from the distribution (python3-numpy, python3-pytest, python3-matplotlib) and runs them from a
virtual environment of its own, build/venv, because the distribution's interpreter is externally
managed. `signoff` is the project's
sign-off: it runs the benches at every corner, KLayout's DRC, Magic's extraction and Netgen's LVS on
the drawn array, and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main bench at the typical corner:

    make sim BENCH=main CORNER=tt

Run the tests (what CI runs: build the sequencer's gate-level model and the array's layout and
extraction, the Python tests, then `signoff run` on every configuration in signoff/ and the
pending list):

    make test

Other targets, all outside CI:

| target | what it does |
|---|---|
| `make layout` | draws dac_array with layout/dac_array.tcl into build/layout/dac_array.gds and its picture doc/img/dac_array.png |
| `make pex` | extracts the array (`signoff extract`) into build/extracted/dac_array.spice |
| `make model-fit` | fits the Verilog-A model at tt and compares it with the transistors, into build/model |
| `make dac-linearity` | fits the model at the three corners and tabulates the DAC's linearity from its bit weights |
| `make sweep-rejection` | runs the rejection at every code and both knees at the three corners (about 60 CPU-minutes on 6 cores in the run on 4503dde) |
| `make crossings` | runs each block's shortest bench, and the codestep, wake and servo benches, at the crossings of the corners (about 200 CPU-minutes in the run on 49473dd, before codestep and wake were added; those two took about 47 CPU-minutes more in the run on 89c775d) and writes build/crossings/table.md |
| `make flow` | runs the sequencer through the stock OpenROAD flow and writes its routed netlist |
| `make sim-cells` | wakes the whole circuit once at tt, code 24, with the routed sequencer as the kit's transistor-level cells |
| `make plots` | remakes the plots in doc/img |
| `make nodesets` | writes benches/lib/nodesets.spice, the starting points of the core benches' operating points, from nominal runs at the three corners and at the crossings that the project's rows run, and benches/lib/nodesets_servo.spice, the points of servo_balance's search (most of its time is the servo bench's cold first pass); run it after a change in the core |
| `make servo-lasers` | runs servo_balance with all four spread lasers at both knees at the three corners |

The results table is written by `python3 tools/results_table.py
build/signoff/clibias/spec/values.csv --run "..." --readme README.md` after a sign-off run.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block; clibias_core.spice and clibias.spice above them |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a bench; benches/lib holds the bench laser, the input drives, the wake-up measurement and the generated nodesets, benches/seq the sequencer's bench, benches/model the model bench |
| model/ | the Verilog-A model |
| flow/ | the sequencer's OpenROAD flow settings and its run script |
| layout/ | the array's Magic script and its picture script |
| signoff/ | the configurations of clibias and of the drawn array, the copy of the locked limits, and the pending list |
| mk/ | make fragments for the sequencer, its flow, the model, the layout, the crossings and the nodesets |
| tools/ | the model fit, the cell-model filter for Icarus, the results, crossing, rejection and linearity tables, the nodeset table and the plots, tested under tests/ |
| tests/ | Python tests, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, block ports, design review, design failures |
