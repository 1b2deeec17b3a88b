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

Every figure below comes from the transistor schematic (no layout is drawn yet), simulated in ngspice by
`signoff run signoff/finmac.toml` on this configuration, at the corner shown. Rows that are not met, or whose
blocks are not built yet, are listed in signoff/pending, which CI prints. The converter blocks (mux, trimdac,
encoder, flash) are not built yet, so the MAC, trim, whole and wake decks in benches/ are written but not yet
listed in the configuration, and their rows give no figure.

| Figure | Limit | Corner | Value | Source |
|---|---|---|---|---|
| write failures, 200 mismatch samples, 2 ns WWL | 0 | ss | 0 | schematic, write bench |
| upsets of unselected cells, same samples | 0 | ss | 0 | schematic, write bench |
| write failures at 1.0 V (stretch) | 0 | ss, 1.0 V | 0 | schematic, write bench |
| NBL undershoot, both polarities | -250 to -100 mV | five corners | -188 to -150 mV (worst -150 mV at sf) | schematic, nbl bench |
| smallest MAC level step | >= 50 mV | five corners | not built (converter blocks) | |
| MAC-and-convert time | <= 20 ns | five corners | not built (converter blocks) | |
| codes after trim, MAC 0 to 7 | 0 errors | five corners | not built (converter blocks) | |
| wake-up to the ladder within 10 mV | <= 200 ns | five corners | not built | |
| retention current | <= 1.5 uA | ff | no bench yet | |
| active power at 50 MHz | <= 600 uW | tt | not built | |
| buffer phase margin | >= 45 deg | five corners | no bench yet | |
| model rows, logic bench and flow | | | not built | |

The write and nbl benches drive WEN, WPL, NGND and BST from host-side CMOS drivers with the timing that ctrl is
designed to give (WPL cut to 2 ns), not yet from ctrl itself. Bench time of the last run, 8 cores shared: the
write bench took about 12 s of one thread per sample (400 samples), the nbl bench well under a minute per corner.

## Use

Two commands on a fresh machine, from the project's root:

```
make typ            # the whole bench at tt: writes the pattern with NBL, runs MAC 0 to 7 and prints the codes
make check          # the tests: pytest, then signoff run on every configuration in signoff/
```

`make typ VDD=1.2 TEMP=27`, `make mc CORNER=ss VDD=1.08 TEMP=-40`, `make trim CORNER=ff TEMP=85` and `make wake`
run single benches through `signoff sim`. The project needs `signoff`, the sign-off command installed on these
machines, and only its last line SIGNOFF PASS means signed off (SIGNOFF OPEN means every failing item is listed in
signoff/pending). It also needs ngspice 45 with XSPICE d_cosim, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one block a file: the leaf cells that signoff lists, and flash, array and finmac above them |
| rtl/ | seq.sv, the wake-up sequencer |
| benches/ | ngspice decks, the slice used by the MAC, trim and wake benches, and the host drivers |
| finmac/ | the spacing, settling and trim-search code, and the host that steps the trim and whole benches |
| tests/ | pytest cases on synthetic waveforms in tests/cases/, written by tests/cases/make_cases.py |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table, design failures |

## Timing of one cycle

| Event | After the CLK rise (tt, ctrl alone) |
|---|---|
| PREB low (precharge on) | 0 to 2.5 ns |
| WIN | 2.6 ns until the timing bitline trips |
| SMP | from just after WIN until CLK falls |
| STB | from CLK falling to the next rise |
| write: WEN, WPL | 0.65 to 4.1 ns, 0.94 to 3.4 ns |
| write: NGND falls, BST falls | 1.84 ns, 2.06 ns |

PD is taken at a CLK rise through a two-stage synchroniser whose second stage is EN, and ctrl registers EN at the next
rise, so writes are accepted from the third CLK rise after PD falls. CLK must stop low two cycles after PD rises and
may restart with PD still high. While EN is low, ctrl holds PRE on and SMP on, so the hold capacitor stays at VDD.
