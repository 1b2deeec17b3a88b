# FINMAC

FINMAC is a compute-in-memory macro for an always-on vision sensor on IHP SG13G2. A 16 x 16 8T SRAM sums up to seven
activated rows on each decoupled read bitline (RBL) into one of eight analog MAC levels, and two 3-bit flash converters
read one column of each half of the array at 50 MHz. Writes use a negative-bitline (NBL) assist. The macro has a
power-down with retention and a wake-up sequencer that raises READY once the reference ladder has settled. Circuits
are hand-written SPICE on sg13_lv MOS, rppd and cap_cmim, for 1.08 V to 1.32 V and -40 C to 85 C.

```
 ACT[15:0] WE WROW[15:0]        CLK   PD  RST_N                 TRIM[2:0]   CSEL[2:0]
    |        |                   |     |    |                      |            |
 +--v--------v------+        +---v-----v----v---+                  |            |
 | wldrv x16        |<-------| ctrl (phases)    |<-- EN -- seq (RTL) -- READY   |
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

Figures come from the transistor schematic (no layout is drawn yet) in ngspice, with estimated wire loads. The
corner column names the run. "CI" is `signoff run signoff/finmac.toml` as .ci/run calls it, whose per-corner values
land in build/signoff/finmac/spec/table.md; "sim" is one `signoff sim` run of that bench at that corner. Rows that are
not met, or whose parts are not built, stand in signoff/pending, which CI prints.

| Figure | Limit | Value | Run |
|---|---|---|---|
| write failures, 200 mismatch samples, ctrl's wordline (2.05 to 2.11 ns at ss) | 0 | 0 (flip 0.17 to 0.27 ns) | CI, ss |
| upsets of the 30 unselected cells, same samples | 0 | 0 | CI, ss |
| write failures at 1.0 V (stretch) | 0 | 0 (flip 0.21 to 0.36 ns) | CI, ss at 1.0 V |
| NBL undershoot, both polarities, NGND and BST from ctrl | -250 to -100 mV | -193.5 to -151.2 mV (worst -151.2 at sf) | CI, five corners |
| smallest MAC level step | >= 50 mV | 68.1 mV at ss to 90.9 mV at fs (77.9 at tt) | CI, five corners |
| MAC-and-convert time (last code change after the CLK rise) | <= 20 ns | 10.9 to 12.0 ns (worst ss) | CI, five corners |
| code errors for MAC 0 to 7 after the trim search, slice | 0 | 0 at every corner, TRIM 100b chosen | CI, five corners |
| wake-up, PD release to the ladder within 10 mV | <= 200 ns | 105.9 to 169.8 ns (worst ss) | CI, five corners |
| retained bits lost across power-down and a reset | 0 | 0 | CI, five corners |
| retention current, macro and sequencer cells in power-down | <= 1.5 uA | 3.66 uA, not met (listed) | CI, ff |
| active power at 50 MHz over the MAC cycles | <= 600 uW | 670 uW, not met (listed) | CI, tt |
| whole macro: pattern and MAC code errors after trim | 0 | 0 at tt, ss, sf, fs; no figure at ff (simulator stop, listed) | CI, five corners |
| buffer phase margin with the ladder load | >= 45 deg | 63.9 deg at ff to 74.0 deg at ss (71.4 at sf) | CI at tt, ss, ff, fs; sim at sf after the bench left KLU |
| model rows, logic bench and flow | | not built | |

At tt the slice (mac bench, CI) gives these levels and margins to the taps at the strobe, with TRIM at 100b:

| MAC | level (V) | code | below its own tap (mV) | above the next tap (mV) |
|---|---|---|---|---|
| 0 | 1.1884 | 0 | | 62.1 |
| 1 | 1.1053 | 1 | 20.9 | 53.6 |
| 2 | 1.0235 | 2 | 28.2 | 46.4 |
| 3 | 0.9424 | 3 | 34.7 | 39.9 |
| 4 | 0.8616 | 4 | 40.7 | 33.8 |
| 5 | 0.7816 | 5 | 46.0 | 28.6 |
| 6 | 0.7023 | 6 | 50.5 | 24.2 |
| 7 | 0.6244 | 7 | 53.5 | |

The margins lean from one side to the other because the ladder's span is short of the levels' by the precharge
pedestal (9.4 mV) at the top and the replica error (14.6 mV) at the bottom, and the default trim code moves the
levels by about a quarter step instead of half. All three stand in signoff/pending. At ff the smallest margin is
0.7 mV, with no code error.

The whole bench at tt writes the pattern during wake-up, waits for READY, runs the trim search on converter A and
then CSEL 0, 7, 1, 2, 3, and reads back every written cell: 0 at tt, ss, sf, fs; no figure at ff (simulator stop, listed)CODES.

## Use

Two commands on a fresh machine, from the project's root:

```
make typ            # the whole bench at tt: writes the pattern with NBL, runs MAC 0 to 7 and prints the codes
bash .ci/run        # the tests: installs what it needs, then make check (pytest, then signoff run)
```

`make check` runs the same tests on a machine that has everything installed. `make typ VDD=1.2 TEMP=27`,
`make mc CORNER=ss VDD=1.08 TEMP=-40`, `make trim CORNER=ff TEMP=85` and `make wake` run single benches through
`signoff sim`. The whole bench takes about 15 to 25 minutes of one core, so `make typ` is slow.

The project needs `signoff`, the sign-off command installed on these machines. Only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, so the design is not
signed off. It also needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk).

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| write | ctrl, two columns and their row drivers, one write cycle of each polarity | failures, upsets, wwl_ns, flip_ns |
| nbl | the same circuit | undershoot_mv of each polarity, ngnd_to_bst_ps |
| mac | slice: ctrl, 16 row drivers, one column of ones through mux A, trimdac, flash A, replica, buffer, ladder | every level, margins to the taps, min_spacing_mv, cycle_ns, pedestal_mv, kick_input_mv, replica_error_mv |
| trim | the slice, stepped cycle by cycle by the product trim search (finmac/trim.py) | code, errors_before, errors_after |
| wake | the slice with the sequencer in d_cosim: PD release, PD raised during a write, RST_N pulsed with PD low | settle_ns, data_errors, ready_ns |
| whole | the macro and the sequencer in d_cosim, stepped by finmac/wholebench.py | errors, active_uw, the codes |
| retention | the macro in power-down with the sequencer as sg13g2_stdcell transistors, CLK stopped | idd_ua, seq_ua |
| buffer | the buffer with its ladder and bias load, loop broken at the inverting input | phase_margin_deg, tail voltage |
| comparator | one comparator on a slow ramp, and a flash's seven on a shared precharged node | offset_mv, decision_ns, kick_mv, memory_mv, tail_mv |

Benches use TSTEP 200 ps (50 ps for write and nbl) with the step left to the simulator, one ngspice thread, the KLU
solver and rshunt=1e12. CPU time of each bench in the last CI run: write 5035 s over 400 runs, wake 10447 s over 5, whole 4131 s over 5, trim 2879 s over 5, mac 2769 s over 5, retention 206 s, nbl 56 s, buffer 23 s; the whole CI run took 49 minutes on 8 cores.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one block a file: the leaf cells that signoff lists, and flash, array and finmac above them |
| rtl/ | seq.sv, the wake-up sequencer, and its synthesis onto sg13g2_stdcell for the retention bench |
| benches/ | ngspice decks, the slice used by the mac, trim and wake benches, and the host drivers |
| finmac/ | the spacing, settling and trim-search code, and the host that steps the trim and whole benches |
| tests/ | pytest cases on synthetic waveforms in tests/cases/, written by tests/cases/make_cases.py |
| signoff/ | the configuration, the locked limits copies and the pending list |
| doc/ | design review table, design failures |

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
rise, so writes are accepted from the third CLK rise after PD falls. CLK must stop low two cycles after PD rises and
may restart with PD still high. While EN is low, ctrl holds PRE on and SMP on, so the hold capacitor stays at VDD.
