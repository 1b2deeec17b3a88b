# FINMAC

FINMAC is a compute-in-memory macro for an always-on vision sensor on IHP SG13G2. A 16 x 16 8T SRAM sums up to seven
activated rows on each decoupled read bitline (RBL) into one of eight analog MAC levels, and two 3-bit flash converters
read one column of each half of the array at 50 MHz. Writes use a negative-bitline (NBL) assist. The macro has a
power-down with retention and a wake-up sequencer that raises READY once the reference ladder has settled. In
power-down each column's read ground rises to VDD and the wordline drivers and converters lose their supply, so the
macro draws under 1.5 uA at ff, 85 C with CLK stopped low (doc/retention.rst). A clock left running in power-down
draws far more than the 1.5 uA limit at ff. Circuits are hand-written SPICE on sg13_lv MOS, rppd and
cap_cmim, for 1.08 V to 1.32 V and -40 C to 85 C. The column is drawn (KLayout, with the kit's PCells) and simulated
as Magic's extraction; the rest is schematic.

```
 ACT[15:0] WE WROW[15:0]        CLK   PD  RST_N                 TRIM[2:0]   CSEL[2:0]
    |        |                   |     |    |                      |            |
 +--v--------v------+        +---v-----v----v---+                  |            |
 | wldrv x16        |<-------| ctrl (phases)    |<-- EN -- seq -- READY   |
 | RWL = ACT & WIN  |  WIN   | PRE WIN SMP STB  |                  |            |
 | WWL = WROW & WPL |  WPL   | WPL NGND BST     |                  |            |
 +--+---------------+        +------------------+                  |            |
    | RWL, WWL                                                     |            |
 +--v----------------------------------+   WDATA[15:0]             |            |
 | array: 16 x column                  |<--                        |            |
 | column = 16 bitcell, nbl, precharge |       +-----------------+ |            |
 +--+----------------------------------+       | replica         | |            |
    | RBL[15:0]                                | 7 stacks + load |-VH-> buffer -> VBOT
 +--v-------------+   +--------------+         +-----------------+              |
 | mux A (0..7)   |   | mux B (8..15)|<---------------------------------------CSEL
 +--+-------------+   +--+-----------+          ladder: VDD -R-R-R-R-R-R-R- VBOT
    | VA + trimdac A     | VB + trimdac B <-TRIM        taps TAP1 .. TAP6, VBOT
 +--v-------------+   +--v-------------+                    |
 | flash A        |   | flash B        |<-------------------+
 +--+-------------+   +--+-------------+
   QA[2:0]              QB[2:0]
```

## Results

The table holds every row of the specification as the last full sign-off run judged it. Rows that are not met, and
parts not built yet, stand in signoff/pending, which CI prints. "on the schematic" in a status means that some cell
of the bench is a schematic; every bench that holds the column simulates its extraction.

<!-- results: written by tools/results_table.py -->

Run: CI, bash .ci/run on a clean clone of commit f07bb62 (later commits change documents only).

| Row | Limit | Figure | Status |
|---|---|---|---|
| Write failures, 200 mismatch samples, ss 1.08 V -40 C, 2 ns WWL | at most 0 | 0 at ss sample 1 | met on the schematic |
| Unselected cells upset in the written column, same samples | at most 0 | 0 at ss sample 1 | met on the schematic |
| Write failures at 1.0 V (stretch) | at most 0 | 0 at ss vdd=1.0 sample 1 | met on the schematic (stretch) |
| NBL undershoot of the low write bitline | at least -250, at most -100 | -129.44 mV (range -162.75 to -129.44, worst at sf) | met on the schematic |
| Minimum spacing between adjacent MAC levels | at least 50 | 65.71 mV (range 65.71 to 84.56, worst at ss) | met on the schematic |
| MAC-and-convert cycle | at most 20 | 12.209 ns (range 11.007 to 12.209, worst at ss) | met on the schematic |
| Code errors for MAC 0 to 7 after trim (extracted column, schematic converters) | at most 0 | 0 at tt | met on the schematic |
| Power-down release to the ladder within 10 mV | at most 200 | 186.4 ns (range 115.3 to 186.4, worst at ss) | met on the schematic |
| Retained bits lost across power-down and wake-up | at most 0 | 0 at tt | met on the schematic |
| Retention current in power-down | at most 1.5 | 1.4954 uA at ff | met on the schematic |
| Active power at 50 MHz | at most 600 | 582 uW at tt | met on the schematic |
| Whole circuit at typical: pattern and MAC code errors after trim | at most 0 | 0 at tt | met on the schematic |
| Whole circuit at every corner: pattern and MAC code errors after trim | at most 0 | 0 at tt | met on the schematic |
| Phase margin of the replica buffer loop with its ladder load | at least 45 | 64.27 deg (range 64.27 to 74.413, worst at ff) | met on the schematic |
| Model minimum level spacing against the transistors' | at most 10 | 4.716 % (range 0.094 to 4.716, worst at ss) | met on the schematic |
| Model code errors after trim, 1,000 mismatch samples | at most 1 | 0.3711 % (range 0.0016 to 0.3711, worst at sf sample 2) | met on the schematic |
| Model code errors before trim (stretch) | at most 5 | 2.5164 % (range 0 to 2.5164, worst at sf sample 1) | met on the schematic (stretch) |
| Self-checking sequencer bench failures (Icarus and Verilator) | at most 0 | 0 at tt | met |
| Unknown outputs after reset (Icarus) | at most 0 | 0 at tt | met |
| Routing violations of the sequencer (OpenROAD, sg13g2_stdcell) | at most 0 | 0 at tt | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 4.428 ns at tt | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.129 ns at tt | met |
| Lowest stored one during wake-up, sparse and dense columns, as a fraction of VDD | at least 0.8 | 0.87241 (range 0.87241 to 0.91037, worst at ff) | met on the schematic |
| Code errors for MAC 0 to 7 after trim at typical (extracted column, schematic converters) | at most 0 | 0 at tt | met on the schematic |

<!-- end of results -->

Active power is taken with a MAC in every cycle. A write in every cycle draws more than 600 uW at tt.

More figures, each with the run that made it:

| Figure | Value | Run |
|---|---|---|
| drawn column | 10.80 um x 116.04 um with its read-ground footer; DRC 0 errors, LVS match (158 devices, 43 ports) | `signoff run signoff/column.toml` (run here before the CI run) |
| column wiring, extracted against the 10 fF estimate each | RBL 13.6 fF, WBL 17.6 fF, WBLB 16.0 fF, RVSS 15.1 fF | Magic extraction in `signoff run signoff/column.toml` |
| NBL undershoot on the column alone | -162.7 to -129.8 mV (worst at sf) | signoff/column.toml, five corners, extracted, before NGND was gated in power-down |
| sequencer | 0 failures in Icarus and Verilator, 0 unknown outputs after reset | CI, logic bench |
| sequencer flow | routed with 0 violations; setup slack 4.428 ns, hold slack 0.129 ns (slow and fast, 5 % derate) | CI, flow bench |
| crossings of the ranges | every row of the write, nbl, comparator, buffer, mac and wake benches met at the five crossings; the other benches were not run there | doc/crossings.rst, one nominal run of each bench at each crossing, extracted column |
| write against supply, boost on and off | 0 failures from 1.0 V to 1.32 V at ss; the cell flips 0.10 to 0.31 ns after WWL rises, before the boost | doc/write_sweep.rst, schematic column |

## Use

Two commands on a fresh machine, from the project's root:

```
make typ            # the whole bench at tt: writes the pattern with NBL, runs MAC 0 to 7 and prints the codes
bash .ci/run        # the tests: installs what it needs, then make check (pytest, then signoff run on every configuration)
```

`make check` runs the same tests on a machine that has everything installed. Single benches run through
`signoff sim`: `make typ VDD=1.2 TEMP=27`, `make mc CORNER=ss VDD=1.08 TEMP=-40`, `make trim CORNER=ff TEMP=85`,
`make wake`, `make layout extract pex`, `make model`, `make logic`, `make writesweep` and `make wholedense` (the whole
bench on a denser write pattern, run outside CI). The whole bench takes about 15 minutes of one core, so `make typ`
is slow. The plot scripts in tools/ need matplotlib.

The project needs `signoff`, the sign-off command installed on these machines. Only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, so the design is not
signed off. It also needs ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts,
KLayout, Magic, Netgen and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk).

## Mismatch at ss

`make mc CORNER=ss VDD=1.08 TEMP=-40 SAMPLES=10 JOBS=4` ran fixed-seed mismatch of the write, the mac slice and the
comparator, on the circuit of commit 023d34a (extracted column, schematic converters), before the converter inputs
got their 15 fF wire estimate. Ten samples each; the specification's 200-sample write run is a CI row.

| Figure | Mean | Sigma |
|---|---|---|
| write flip time | 0.363 ns (slowest 0.487 ns, 0 failures) | 70 ps |
| level 0 / 1 / 2 / 3 | 1.0635 / 0.9875 / 0.9099 / 0.8334 V | 1.2 / 3.9 / 5.9 / 8.6 mV |
| level 4 / 5 / 6 / 7 | 0.7586 / 0.6839 / 0.6106 / 0.5420 V | 8.3 / 7.9 / 8.7 / 10.5 mV |
| replica (VBOT) against the untrimmed level 7 | 17.5 mV | 9.1 mV |
| smallest step | 68.1 mV (least 63.7 mV) | 1.9 mV |
| comparator offset | -1.55 mV | 5.89 mV |

The level sigma grows with the MAC value faster than seven independent stacks would give (about 5 mV at level 7),
because the timing bitline's own stacks set the window for every level of a sample. The replica follows the same
window, so part of that spread is common to the levels and the taps. doc/level_spread.png shows the samples.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| write | ctrl, two columns and their row drivers, one write cycle of each polarity | failures, upsets, wwl_ns, flip_ns |
| nbl | the same circuit | undershoot_mv of each polarity, ngnd_to_bst_ps |
| mac | slice: ctrl, 16 row drivers, one column of ones through mux A, trimdac, flash A, replica, buffer, ladder | every level, margins to the taps, min_spacing_mv, cycle_ns, pedestal_mv, kick_input_mv, replica_error_mv, footer_mv |
| trim | the slice, stepped cycle by cycle by the product trim search (finmac/trim.py) | code, errors_before, errors_after |
| wake | the slice and a sparse column with the synthesised sequencer as sg13g2_stdcell transistors: PD release after a power-down from power-up, PD raised during a write for a power-down of one clock, RST_N pulsed with PD low | settle_ns, data_errors, ready_ns, lowest_one_vdd |
| whole | the macro and the sequencer as sg13g2_stdcell transistors, stepped by finmac/wholebench.py | errors, active_uw, the codes |
| retention | the macro entering power-down from the PD pin (three CLK rises, then CLK stopped), every cell at one and a checkerboard, each block group on its own supply, run by finmac/retention.py | idd_ua and each group's current (doc/retention.rst) |
| buffer | the buffer with its ladder and bias load, loop broken at the inverting input | phase_margin_deg, tail voltage |
| comparator | one comparator on a slow ramp, and a flash's seven on a shared precharged node | offset_mv, decision_ns, kick_mv, memory_mv, tail_mv |
| model | block runs (read current, capacitances and leakage, comparator population, noise, trim step, taps, hold time) and the first pass of the slice (MAC 0 to 7), then the Python model | spacing_error_pct, code_error_pct, untrimmed_error_pct, level_offset_mv (the law against the slice before the strobe's edge) |
| logic | rtl/tb: the self-checking testbench in Icarus and Verilator, and the reset test in Icarus | failures, unknown_outputs |
| flow | the sequencer through OpenROAD-flow-scripts on sg13g2_stdcell to routing, timed at the slow and fast corners | route_violations, setup_slack_ns, hold_slack_ns |
| nbl (column.toml) | the nbl bench on the drawn column alone, with DRC and LVS | undershoot_mv |

Benches use TSTEP 200 ps (50 ps for write and nbl) with the step left to the simulator, one ngspice thread, the KLU
solver, rshunt=1e12 and reltol 1e-4. The mac, write and wake decks and the model's slice, reference and offset runs
use trapezoidal integration, each checked against Gear (doc/failures.rst); the rest keep Gear. The whole bench went
back to Gear when trapezoidal integration stopped at tt with the gated supplies in place.
The host-stepped trim and whole benches and the retention bench run at reltol 1e-3, since they judge codes and DC
currents, not levels; the write bench and the model's offset deck run at 3e-4. Each relaxed setting was compared
with a run at 1e-4 (doc/failures.rst).

Run time of each bench in the last CI run (commit f07bb62, a clean clone on 8 cores; seconds from a run's deck to its
last log line, summed over its runs, by tools/bench_times.py): whole 6716 s over 5 runs, wake 4233 s over 5, model
2883 s over 15, mac 2758 s over 5, write 2464 s over 400, trim 1774 s over 5, retention 528 s, nbl 68 s (and again
in column.toml), flow 71 s, buffer 18 s, logic 9 s. The model runs its block decks side by side, so its CPU time is
larger than these spans. The planted faults took 1,038 s of wall time (the whole bench and the trim bench once each,
at tt). .ci/run took 4,194 s of wall time and 377.7 CPU-minutes (user plus system, from bash's times), against the
200 that a machine of two cores needs to finish in 120 minutes. The run of af3589e, with the same decks and every
figure the same, took 413.4 CPU-minutes while other simulations shared the machine, and earlier runs of the same
decks took 405.4 and 433.6, so the machine's load and speed move these figures by as much as the benches' own
changes.
The budget is not met and stands in signoff/pending with the analysis in doc/failures.rst.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one block a file: the leaf cells that signoff lists, and flash, array and finmac above them |
| layout/ | the column's KLayout script and the script of its picture |
| rtl/ | seq.sv, the wake-up sequencer, its synthesis onto sg13g2_stdcell, and its testbenches in rtl/tb/ |
| flow/ | the sequencer's OpenROAD flow script and its configuration |
| benches/ | ngspice decks, the slice used by the mac, trim and wake benches, the model's block decks and the host drivers |
| finmac/ | the spacing, settling, trim-search and mismatch code, the model, and the hosts that run command benches |
| tools/ | plots, the write sweep, the crossings configuration and the results tables |
| tests/ | pytest cases on synthetic inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits copies and the pending list |
| doc/ | datasheet, design review table, design failures, crossings and write sweep |

## Timing of one cycle

| Event | After the CLK rise, tt (ss, ff) |
|---|---|
| PREB low (precharge on) | 0 to about 2.5 ns |
| WIN | from T21 until the timing bitline trips, 1.1 ns long at tt |
| SMP | from just after WIN until CLK falls |
| STB | from CLK falling to the next rise |
| codes valid | 11.3 ns at tt |
| write: WPL | 0.97 ns for 1.2 ns at tt, 2.05 to 2.11 ns at ss, 0.86 ns at ff |
| write: NGND falls, BST falls | 0.59 ns after WWL rises, then 195 ps (347 ps at ss, 125 ps at ff) |

PD is taken at a CLK rise through a two-stage synchroniser whose second stage is EN, and ctrl registers EN at the next
rise, so writes are accepted from the third CLK rise after PD falls. CLK must run for three rises after PD rises before it
stops low, and may restart with PD still high. While EN is low, ctrl holds PRE on and SMP on, so the hold capacitor stays at VDD.
