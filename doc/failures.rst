Design failures
===============

Each entry gives what failed, its cause and the fix.

ctrl: WIN overlapped the precharge
  In the first ctrl run at tt, WIN rose 30 ps before PREB went high, because PREB passes through one more gate and
  its buffer. WIN now starts from T21, an RC stage after T20, which leaves about 0.12 ns between the two.

ctrl: SMP opened before WIN closed
  SMP rose 0.16 ns before WIN fell at tt, so CH would have shared charge while the replica stacks still
  conducted. The trip of the timing bitline now reaches SMP through an RC stage of about 0.25 ns.

ctrl: phases 40 % late
  With the first delay values, PREB rose at 2.9 ns and WPL ended at 4.1 ns, against 2.0 ns and 3.0 ns planned.
  The RC segment lengths were cut (for example 40 um to 28 um of rppd ahead of T15).

Slice: span of 0.56·VDD with eight timing stacks
  With the converter-input capacitor in place the tt slice gave steps of 95 to 105 mV and a span of 0.68 V. WIN
  ends a few gate delays after the timing bitline crosses VDD/2, and those delays add to the window. Twelve stacks
  on the timing bitline now end WIN earlier, which gave a span of 0.556 V and steps of 76 to 82 mV at tt.

Slice: transient operating point failed at ss
  At ss, -40 C the first time point did not converge ("timestep too small"), because the hold capacitor behind
  an open sample switch and the floating ends of the RC delay lines have no DC path. Every bench now runs with
  rshunt=1e12 (1 TOhm from each node to ground). Over the whole macro this adds about 4 nA, which is small against
  the retention limit.

Converter input: a level depended on the cycle before it
  After a cycle with sixteen rows active, the next MAC 0 level was 23 to 31 mV lower than after a MAC 0 cycle.
  The preamp outputs recover from the low input with a time constant of about 2 ns (94 kOhm loads), longer than
  the precharge phase, so they are still moving when the input is released and pull it down through the input
  devices' gate-drain capacitance. The same mechanism makes the converter input's capacitance depend on its level
  near VDD, where the input device carrying the whole tail current is in triode.

Trimdac: series stacks gave equal steps
  Stacks of 8, 4 and 2 read devices in series behind an access device moved the level by about 6.4/8 of a step
  each, whatever their length, because every window draws the stack's internal channel charge from the input.
  Each bit is now one long device switched at its gate.

Replica: 2.4 % less charge than the column
  Read stacks with their gate tied to VDD drew less charge than the column's cells, whose held Q node is lifted
  during the window. The replica's stacks are now bitcell instances holding a one.

Buffer: wake-up of 88 ns from a discharged VBOT
  The fold-source bias VBP slewed down from VDD on 4 uA after EN rose. VBP is now held at VSS in power-down and
  settles from below.

Whole bench: the first nanoseconds took minutes
  The array's 256 latches started at their metastable point (0.55 V on both nodes) because the operating point
  of a symmetric latch is that point, and resolving them all took tiny time steps. The bench now starts every
  cell at 0. ngspice also cuts trtol to 1 whenever XSPICE bridges are present; the benches with the sequencer set
  xtrtol to 7, ngspice's analog default.

ctrl: a 4.2 ns wordline at ss
  Driven from ctrl, the write bench's wordline lasted 4.1 to 4.5 ns at ss against the 2 ns that the write row is
  specified with. The pulse now ends at T17, one short delay stage after the NGND tap, and the T05 to T15 stage was
  shortened, which gave 2.05 to 2.11 ns at ss and 0.86 ns at ff (the cell flips in 0.1 ns there).

Buffer bench: no loop gain at sf with KLU
  With the KLU solver chosen for every bench, the buffer's AC analysis at sf came out at -117 dB of loop gain and
  no unity-gain crossing, while Sparse 1.3 gives 54.6 dB and 71.4 degrees on the same deck. The buffer bench now
  selects Sparse 1.3 itself. The transient benches keep KLU, whose slice levels matched Sparse 1.3 within 0.05 mV
  at tt.

Whole bench at ff: simulator stop
  At ff the whole bench stopped at 245 ns with "time reversal in Icarus Shim VPI": ngspice stepped back in time
  after the d_cosim sequencer had advanced. The row has no figure at ff and stays listed. The cause in the bench's
  step control (reltol 1e-3, xtrtol 7) is not found yet.

Active power: 670 uW at tt
  The first whole run gave 670 uW against 600 uW. The preamp rework doubled each preamp's tail to 8 uA, and the
  fourteen preamp copies that load the replica and the timing bitline draw as much as the fourteen real ones.

Write and nbl benches: operating point failed with ctrl in them
  Left free, the operating point failed in 9 of 20 write samples at 1.08 V and 8 of 20 at 1.0 V (ss), and the
  failing runs traced to ctrl's RC delay lines (an ideal resistor in their place converged). Both benches now start
  the delay-line nodes and ctrl's two input flops at their clock-low idle values, after which 40 of 40 runs passed.

Comparator at ss: slower decision after the preamp rework
  Lowering the preamp loads to 24 kOhm to remove the cycle-to-cycle memory cut the preamp gain from about 4.2 to 2.2,
  so the latch decides in 0.576 ns at ss (budget 0.5 ns) and kicks the input by 2.08 mV (budget 2 mV). Both are
  still open.

Whole bench at ff: time reversal in the co-simulated sequencer
  At ff the whole bench stopped at 245 ns with "time reversal in Icarus Shim VPI". ngspice's d_cosim cannot take
  back a time step, and a step that the analog solver rejected after Icarus had advanced left the two 1.5 ps
  apart. The whole bench now holds the sequencer as synthesised onto sg13g2_stdcell, as transistors, which also
  puts its own drive and leakage on the macro's supply. The ff run then gave 0 errors.

Wake bench at sf: the same time reversal under trapezoidal integration
  With trapezoidal integration the wake bench ran at tt, ss, ff and fs in about half of Gear's time, but at sf it
  stopped at 485 ns with "time reversal in Icarus Shim VPI", as the whole bench had at ff. The wake bench now holds
  the synthesised sequencer as sg13g2_stdcell transistors too, so no bench co-simulates the sequencer; the RTL
  itself is judged by the logic bench in Icarus and Verilator. With the sequencer as transistors every settling
  time grew by about 20 ns (worst 178.6 ns at ss, limit 200 ns), and the ladder starts to move about one clock
  later in the tt waveform; the cause is not isolated yet.

Sequencer: READY high for one clock after EN fell
  The sequencer's testbench found that READY was cleared only at the rise after EN fell, so READY stayed high for
  one clock with the ladder already off, and a PD rise in the eighth settling clock gave a one-cycle READY pulse.
  The counter now also clears while the synchroniser holds PD, so READY falls at the same rise as EN.

Retention bench: bitcell nodes below the array under extraction
  With the drawn column in the macro's benches, the retention deck stopped with an .ic syntax error. The extraction
  flattens each bitcell, so xfinmac.xarray.xc0.xcell0.q becomes xfinmac.xarray.xc0.xcell0_q, and signoff renames
  only the nodes of column instances placed in the deck itself. The retention deck now runs through
  its own runner (finmac/retention.py), which names the nodes as the netlist does once it holds the extracted
  column, as the whole and trim benches do for their own decks.

Active power: 670 uW at tt
  The preamps and their copies in the two rblload cells drew about 270 uW, at 8 uA each. A split-supply probe of
  the tt slice gave ctrl 132 uA (60 of them in the timing bitline's rblload), flash A 87, replica 71, ladder 56 and
  buffer 40. The preamp tail went to 6 uA and then 5 uA, with the loads raised to 38 kOhm so the output swing and
  gain stay as they were. The whole bench gave 627 uW at 6 uA. At 5 uA the comparator at ss decides in 0.564 ns and
  kicks the shared input by 1.1 mV (0.576 ns and 2.1 mV at 8 uA), and its cycle-to-cycle memory is 1.0 mV.

Retention current: 3.64 uA at ff
  At ff, 85 C, a read device with its gate at VDD leaks about 6.5 nA through its 1.2 um2 gate, so every cell that
  holds a one draws about 8.6 nA against 2 nA for a zero, and the checkerboard array alone draws about 1.5 uA. A
  comparator in power-down draws 41 nA, mostly through its wide output and strobe devices. The timing bitline's
  twelve always-on read gates now follow ENA and fall in power-down, which took the macro from 3.64 uA to 3.44 uA.

Replica load 4.7 % above the column path
  The model's capacitance runs at tt gave 374.8 fF on the replica node against 358.1 fF on the column path
  (budget 0.5 %), and the slice put VBOT 17.5 mV above the untrimmed level 7. rblload carried the converter input's
  wire estimate (15 fF) while the converter inputs themselves had none. Both converter inputs of the macro, and the
  slice's, now carry the same 15 fF estimate. The tt slice then gave a replica error of -3.5 mV, and every level
  cleared both taps by 33.3 mV before trim.

Model: the replica's hold level was read before it settled at ss
  The model's reference deck read the sixth cycle, where the held level at ss still moved by 5.5 mV a cycle, and
  the fit stopped on it. The deck now reads the tenth cycle.

Retention current: two attempts that were not landed
  A read device of 0.3 um by 1.5 um, a third of the gate area, took the macro from 3.39 uA to 2.89 uA at ff (both
  with the schematic column), but its current sigma grows from about 3 % to about 4.9 %, past the level budget.
  A 20 um PMOS header on each flash, off in power-down with ENAB, took the extracted macro from 3.44 uA to
  3.01 uA, but it leaves the codes floating in power-down. Together the two would still leave about 2.5 uA, so
  the limit needs the array below VDD in power-down or a device with less gate and channel leakage than sg13_lv.

Model: capacitance deck at ss
  With the converter-input wire estimate in place, the model's capacitance deck lost its AC operating point at ss
  under KLU. Sparse 1.3 held the operating point of the nominal run, but the mux side then read above the whole
  path at the lowest levels, and in a mismatch sample every node went to NaN (gmin and source stepping and the
  transient operating point all failed). Two causes: an operating point was solved afresh at each of nine
  voltages, some of them where the mux is nearly off at ss; and the series-RC reading at 100 MHz breaks down
  where the mux's resistance is large. A 1 MHz series reading was no cure either: at ff it read 1.59 pF at
  VDD + 30 mV, where junction leakage dominates. The deck now steps both bitlines down a staircase in one
  transient, with a 10 mV, 20 MHz sine on top, and takes C = Im(I/V)/w from each stair's last two periods, so
  there is one operating point (at the top) and the leakage drops out as DC. In a ramp at 1 mV/ns the
  capacitance near VDD at ff read 8 % above the 100 MHz figure, from nodes that take tens of ns to follow and so
  miss a 2 ns window; at 20 MHz they stay out. The deck gives figures at every corner and sample tried (ss
  nominal and two samples, tt, ff) in 27 to 31 s, against 30 s to 6 minutes before.

Model: comparator offsets read as 19 mV at ss
  With the capacitance fixed, the ss run stopped at the offset deck: every comparator copy flipped about 19 mV
  past its threshold, and with a 4 ns strobe none flipped within the 25 mV ramp. One host driver carried the strobe
  of all 28 copies, so STB rose in 1.3 ns at ss, and a StrongARM latch whose strobe rises that slowly decides
  for one side while its reset devices still conduct. Two comparators on one driver, or the slice's STB (0.57 ns
  at ss), decide correctly. The deck now drives fourteen copies from each of two drivers, as ctrl's STB buffer
  drives the fourteen comparators of two flashes, and the nominal ss offset reads 1.6 mV. The latch's dependence
  on the strobe's edge is listed with the comparator budgets.

Trapezoidal integration: where it does not serve
  Trapezoidal integration took the mac bench from about 610 s to 470 s at tt with every level within 0.8 mV of
  Gear's, but with it set for every bench the buffer bench's start-up transient at ss ran for minutes without
  ending (Gear: 4 s). In the whole bench with the planted replica fault it stopped at tt with "timestep too small"
  on a host driver's inner node (with Gear it ran and read 5 code errors). Gear stays the rule; the decks that were
  checked with trapezoidal integration (mac, write, wake and the model's reference, offset and slice) choose it
  themselves, and so does the whole bench, which ran at all five corners and with the flash B fault under it. The
  trim bench, which the replica fault is aimed at, keeps Gear; both host-stepped benches run at reltol 1e-3.

Model fault: no figure at ss on the patched copy
  With the planted replica fault, two of the ten patched model runs at ss stopped with "the held level still
  moves by -9.7 mV a cycle": a replica stack drawing several times its share pulls the hold capacitor far down,
  and at ss the sample-and-hold had not settled by the tenth cycle, which the reference deck reads. The check
  then saw errors, not failures, and did not count the fault as caught. Where the held level still moves at the
  tenth cycle, the model now runs the reference deck again to the twentieth; an unpatched run settles by the
  tenth and never takes the longer run.

Faster settings that did not hold
  - reltol 1e-3 in the mac bench moved level 7 at tt by 7.5 to 10 mV and the smallest step from 74.69 to 66.63 mV,
    and reltol 3e-4 with trapezoidal integration moved level 7 by 7 mV, so the mac bench stays at 1e-4.
  - reltol 1e-3 in the wake bench stopped at ss with "timestep too small" on CLK at 276 ns; the wake bench stays at
    1e-4.
  - The write run cut from 10.5 ns to 7 ns was not landed: WEN closes only about 7.2 ns after the clock rise at ss,
    and the bitlines must be restored before the stored states are read.
  - The model's reference deck was started with ctrl's enable flop preset (.ic) to skip the buffer's start-up; the
    operating point at ss then failed on a floating node of the timing bitline's load copy, and as a .nodeset the
    preset did not take. Holding the buffer and ladder enabled from a host pin left the first five cycles as they
    were, since the first sample lands near VDD. The deck still reads its tenth cycle.
  - An instance multiplier (m=16) on the sixteen idle row drivers of that deck stopped ngspice with a fatal error,
    so they stay sixteen instances.


Column: footer middle node on FOOT
  The first read-ground footer named its middle node foot, beside the gate net FOOT. Net names are not case
  sensitive in ngspice or netgen, so the lower device became a diode from FOOT to VSS and RVSS never fell: in the tt
  slice every level sat at 1.109 V and the gates stopped at 0.48 V through the 10 kOhm driver. LVS of the drawn column,
  which has the two devices in series, also failed on it. The node is now fmid.

Wake bench: a 100 ns shorter timeline
  Moving the write, the power-down and the reset pulse 60 ns earlier cut the first settling window to 214 ns. At
  ss the ladder settles in about 186 ns, inside the window's last quarter, where the settling measurement rightly
  refuses a trace that is still moving, so the bench gave no figure. The timeline was kept.

Retention bench: 60 us of power-down
  The first retention bench ran 60 us past the power-down entry, because the gated supplies drift on their own
  capacitors for tens of microseconds. One pattern took more than 10 minutes. The supply currents over 2 to 3 us
  (1.730 uA, every cell at one, ff) matched those over 40 to 60 us (1.726 uA), since only the header's leakage feeds
  a drifting rail, so the bench now runs 1.5 us and prints the drift between the halves of its last 0.5 us.

Retention on the read-ground plan: three attempts
  The retention bench by block group gave 4.33 uA (every cell at one) and 3.49 uA (checkerboard) at ff, 1.32 V,
  85 C on the previous circuit. (1) Read stacks on a per-column RVSS pulled to VDD in power-down, a header over the
  wordline drivers and the mux decode, headers over both flash converters, clamps on RWL, WWL, the selects and the
  codes: 1.73 uA with every cell at one. The cells fell from 1.93 to 0.28 uA; what was left sat in the column write
  drivers, ctrl and the copies of the column path, whose preamp tails (2 um long, off with about 0.9 V across)
  leaked about 10 nA each. (2) A short device under every preamp tail and the rblload tail unit: 1.56 uA. (3) The
  NBL ground switches off in power-down (NGND low from ctrl): 1.513 uA, worst with the checkerboard. The trimdac
  copies in rblload then lost their enable logic, which switches nothing there: 1.494 uA, within the limit.

Model reference deck: a capacitor for the sixteen idle row drivers
  The sixteen row drivers of the reference deck only load WIN, and a 70 fF MIM (16 times the 4.4 fF that each
  draws at tt) in their place would have removed a sixth of the deck's devices. Against the drivers, with the
  enable flop preset in both, the window moved by 1.1 ps at tt, 49 ps at ss (2.367 to 2.416 ns) and -19 ps at ff,
  and the held level by -12.7 mV at ss and 6.0 mV at ff, so the drivers stay.

Whole bench: trapezoidal integration at wake-up
  With the gated supplies in place, the whole bench under trapezoidal integration at reltol 1e-3 stopped at tt
  with "timestep too small" 95.8 ns into the run, on a sequencer node, just after EN rises and the headers charge
  their rails. The same deck under Gear at reltol 1e-3, the trim bench's setting, ran through at tt with 0 errors and 521 uW
  (one run outside CI, 27 minutes on a loaded machine). The whole
  bench now uses Gear; the second, denser write pattern of the held-out run has not been run with it yet.

Model: levels without the read ground
  With the footers in place the model's minimum level spacing at ss came out 15.6 % above the transistors' (limit
  10 %), because its read current came from stacks returned straight to ground while the column's k stacks share a
  footer that rises about 9 mV at level 7. The stack deck now also measures the footer's resistance and a stack's
  loss to a 20 mV lift of its read ground, and the level law takes that fraction off each stack's current: 7.0 % at
  ss, 1.4 % at tt, 0.4 % at ff.

Wake and retention benches: no operating point with the headers off
  The wake bench at ss stopped at its first time point ("timestep too small", singular matrix at a delay-line node)
  once the macro started powered down, because the rails behind the open headers (VWL and the flash supplies) had no
  DC path but leakage. Both benches now start those rails at VDD with .ic, as after power-up.

Preamp: tail switch on VBN
  The short device that stacks each preamp tail in power-down first took VBN on its gate, as the tail does. At ss,
  1.08 V, -40 C VBN leaves it barely on, so in some mismatch samples it took most of the tail's headroom, and in
  four of the ten mismatch runs of the model the offset deck found a comparator copy whose decision lay outside its
  ramp (-22.4 mV at ss). Its gate now takes a full-swing enable: ON, the complement of OFF on the always-on
  supply, in the flash and in rblload. Gating it from the flash's own supply instead, which floats down to about
  0.14 V in power-down, left the switch partly on and cost about 10 nA of retention current at ff.

Model load deck: no operating point in one mismatch sample
  With the tail switches on ON, the load deck at ss, mismatch sample 2, found no operating point: gmin and source
  stepping failed, and the transient's own operating point stopped on a singular matrix at a ladder node. The same
  deck converges with 1,000 Newton iterations for the operating point in place of the default 100 (itl1), which
  the deck now sets. As an option of every bench it would have let the decks whose direct Newton run fails spend
  ten times as long before gmin stepping.

Trim search: the centre code kept with 12 to 17 mV left
  The mac bench at TRIM 100b put the levels 12 mV low against the middle of their taps at ss (margins 23.5 mV below
  and 47 mV above) and 17 mV high at ff (15.1 mV below tap 7 at MAC 7, 55 mV above), because the pedestal and the
  replica's error move with the corner. The search kept 100b wherever its first pass was clean, so the trim never
  took that offset out, and the model at ss gave 1.65 % code errors after trim in one mismatch sample (limit 1 %).
  The search now tries 010b and 110b after a clean first pass and moves one code towards the side that passes: the
  trim bench at ss keeps 011b (110b read MAC 0 to 7 as 1 2 3 4 5 6 6 7), and the model's two mismatch samples at ss
  give 0.025 % and 0.29 %. Probing with half of the MAC values (1, 3, 5, 7 at 010b and 0, 2, 4, 6 at 110b) keeps
  the search within its 16 conversions and gives 0.048 % and 0.34 % on the same two samples (model, recomputed from
  their block runs). Probes one code from the centre moved less often and gave 0.60 % and 0.12 %.

Retention bench: reltol 1e-3 against 1e-4
  At ff the retention bench at reltol 1e-4 read 1.4945 uA (every cell at one) and 1.4962 uA (checkerboard) in
  1,298 s of one core. At 1e-3 it read 1.4929 and 1.4954 uA, with every group within 3 nA of the tight run, in 881 s,
  so the bench now runs at 1e-3.

Whole bench: an operating point of 90 seconds
  The whole bench spent about 90 s of one core in its operating point at tt. ngspice holds each .ic node by clearing
  its matrix row at every operating-point iteration, which scans every node of the deck, and the bench set both
  nodes of all 256 cells (515 .ic nodes among 17,758). The bench now sets q alone, since qb follows through the
  cell, and skips the direct Newton run (noopiter), which ended in NaN after 100 iterations, for gmin stepping,
  which gave the same solution at every printed node. As a .nodeset the cells started at their metastable point
  (0.55 V), so the preset stays an .ic. The retention runner now sets q alone as well: 668 s against 880 s at ff,
  with the same currents to 0.1 nA.

Write bench: operating point from source stepping alone
  With the direct Newton run skipped and gmin stepping switched off (gminsteps=0), the write bench's operating point
  took half the iterations of gmin stepping, but source stepping alone failed in 2 of 10 ss samples at 1.08 V. The
  bench now skips only the direct run (noopiter), which always diverged from zero, and keeps gmin stepping. At
  reltol 3e-4 against 1e-4 the wordline rise moved by 9 ps or less on 20 samples, so the bench runs at 3e-4.

Model code errors above 1 % at ss and sf
  Before the trim search centred the levels, ss mismatch sample 1 gave 1.65 % code errors after trim and sf sample 1
  gave 1.94 % (offset sigma 5.5 mV, read-current sigma 4.1 %). Recomputed from the same block runs with the present
  search, they give 0.048 % and 0.045 %.

Faster settings that did not hold
  - trtol 25 (default 7) took the mac bench at ss from 8,464 to 4,955 time points but moved the levels by up to
    15 mV and the smallest step from 65.71 to 62.47 mV. In the wake bench it moved the first window's settling from
    172.7 to 191.4 ns. Both benches keep the default.
  - A 500 ps TSTEP in the wake bench saved 5 % of its time points and moved the settling from 172.4 to 174.9 ns.
  - itl4 40 left the mac and trim benches' time points unchanged: their rejected points (about a quarter) fail on
    truncation error, not on Newton.
  - One host driver for the mac bench's rows 7 to 15 moved the smallest step from 65.71 to 64.90 mV at ss and was
    not kept. In the wake bench one driver holds the sixteen idle row inputs, through 10 ohm wires, with every
    figure within 0.4 ns and 0.0003 VDD.
  - In the trim bench at ss a 1 ns maximum step stopped with "timestep too small" at 187.5 ns and moved VBOT by
    7 mV, and trtol 14 stopped the same way at 95.8 ns. A 400 ps maximum step and vntol 1e-5 saved nothing. The
    warm-up stays at eight cycles, since VBOT still falls by about 1 mV a cycle there.
  - reltol 1e-3 in the write bench moved the wordline rise by 85 ps. reltol 1e-3 in the model's offset deck
    stopped with "timestep too small"; at 3e-4 every copy of one sample flipped at the same strobe as at 1e-4, and
    three of another moved by one 1.9 mV ramp step. reltol 3e-4 in the model's reference deck moved the window by
    52 ps and the held level by 10 mV at ss, so that deck stays at 1e-4.
  - The model's capacitance deck under trapezoidal integration at 1 ns read the top stair at ff as 452 fF with the
    mux side above the whole path, and under Gear at 1 ns it read 0.3 % high, so it stays on Gear at 0.5 ns.
  - The model's slice now keeps two of the mac bench's eight idle cycles: the steps moved by 0.35 mV or less at ss.
  - The model's capacitance deck with 15 ns of settling on each stair in place of 40 ns (675 ns against 900 ns) read
    the stair at 0.486 V at ss as 307.4 fF against 280.4 fF and the one at 1.256 V at ff as 369.0 fF against
    373.8 fF, because the slow nodes at the bottom of the range at ss and near VDD at ff are still moving. The stairs
    keep their 100 ns.
  - In a ten-cycle run of the model's reference deck the fifth cycle's held level lay 1.1 mV (nominal) and 1.06 mV
    (mismatch sample 1) above the seventh's at ss, and VBOT 1.6 and 1.3 mV, against 0.3 mV or less at ff. The sixth
    cycle, 1.0 mV or less from the seventh, saved 14 % of the deck's time points at ss but moved the untrimmed
    code errors of ss sample 1 from 2.14 to 2.30 %, every shift away from the settled value (the seventh cycle is
    still 0.9 mV from the tenth), so the deck keeps reading the seventh cycle.
  - The sixteen idle row drivers of the model's reference deck cut to their read half (the devices that WIN sees,
    112 devices fewer) ran the nominal ss deck in 86 s against 96 s, with the held level within 0.15 mV and the
    window within 1.3 ps. In mismatch sample 1 at ss the held level moved by 7.3 mV and the replica bitline before
    the sample by 16.5 mV, because the mismatch draws follow the netlist's order, so the replica, buffer and ladder
    after the drivers got other draws. A deck that runs in the mismatch samples keeps its device list, since a cut
    there changes the sample as well as the circuit.
  - A 400 ps or 1 ns maximum step in the model's reference deck took its time points at ss from 2,476 to 2,409 and
    2,366, with about 650 of them still rejected, and every figure within 0.2 mV. The deck keeps the 200 ps step.

Whole bench on a denser write pattern
  The whole bench was run once outside CI on a second pattern (make wholedense): every row written, the bench's own
  pattern in rows 0 to 6 and a checkerboard in rows 7 to 15, so every column holds both values. Under Gear at
  reltol 1e-3 it ran through at tt with 0 bit errors over 256 cells, 0 code errors at TRIM 011b and 587.5 uW, on the
  circuit with the centring trim search and before the bench's operating-point changes. The setting is kept; the
  other corners were not run on that pattern.

CI script: the CPU-time line
  The clean-clone run of e563bf7 reached SIGNOFF PASS for both configurations and then exited with 1 at its last
  step. The script read the CPU times with bash's read from a record without a final newline, and read returns 1 at
  the end of its input, which set -e turned into the exit. A Python step now reads the record; on that run's record
  it printed 425.5 CPU-minutes and exited with 0.

Reference ladder: a longer top segment, not made
  Lengthening the ladder's top segment by 0.3 kOhm would have put the taps within 9 mV of the middle of the model's
  levels at ss and ff, and cut the model's code errors in the ss sample from 1.65 % to 0.63 %. The mac bench did
  not agree: the model's levels sat 6 mV (ss) to 20 mV (ff) below the slice's, so at ff the slice's levels were
  already 17 mV high against their taps, and lower taps would have cut its smallest margin below 10 mV. The ladder
  was left as it was and the trim search was changed instead. The model's level offset against the slice, as read
  then, is taken up under 'Model: the level offset against the slice was read in the strobe's kick'.

Model: the level offset against the slice was read in the strobe's kick
  The model bench set the law's levels against the slice's levels as the spacing code reads them, at the STB rise.
  There the strobe's edge has already lifted the converter input by 8 to 14 mV (11 mV at tt and ss), an edge that
  the law has no term for, so the law seemed to sit 6 mV (ss) to 20 mV (ff) below the transistors. The bench now
  reads the slice's levels 50 ps before STB first passes a twentieth of VDD and prints them with the kick and the
  offset per MAC value; the spacing row still reads its steps at the STB rise, where the kick is common to every
  level. With the path's DC leakage taken from the load run's stairs and applied from the window's end to the
  strobe (6.9 ns at ff, 5.9 at tt, 3.7 at ss), the nominal model runs of the CI run of af3589e give 1.1 to 9.4 mV above the slice at tt,
  2.0 to 8.9 mV above at ss, -0.9 to 9.0 mV at sf, 3.4 to 12.1 mV above at fs and 8.9 to 11.9 mV below at ff. The leakage is -90 nA at level 7 at ff and moves the levels
  by 1.7 mV; the slice's input there rises by about 1.5 mV/ns through the hold, while the preamps' own nodes settle
  within 2 ns of the window's end. A probe of the ff slice (MAC 7, its first pass) found the rest: the precharge
  release lifts mux A's seven unselected inputs to 1.36 to 1.37 V, 40 to 50 mV above VDD and above the gates of
  their 24 um PMOS switches, which sit at VWL. Those switches then conduct weakly at 85 C, and the unselected
  bitlines sag by about 5 mV/ns into the selected input through the hold. In the macro that coupling depends on
  the other columns' data (an unselected column at MAC 0 sits at the pedestal; a lower one turns its switch off
  harder), and the law has no term for it. The growth by about 1.2 mV a row at tt and ss follows the window.
  Probes of the tt and ss slices put WINC and RWL0 high for 1.896 ns (tt) and 2.452 ns (ss) at the first MAC 0,
  within 2 ps of each other, against 1.879 ns and 2.435 ns in the reference deck that gives the law its one window,
  and 16 ps (tt) and 31 ps (ss) longer again at MAC 7: 0.7 to 0.9 % more charge per row at MAC 0 and 1.7 to 2.0 %
  at MAC 7, which is about the growth seen. The reference deck's trimdac at 100b, as the slice runs it, in place of
  000b lengthened that deck's window by 3 ps at tt (1.8821 against 1.8792 ns, a run outside CI), so the trim code's
  load on WINC is not the cause. A third probe of the tt slice traced the growth to VWL, the header rail of the row
  drivers and of the timing bitline's own driver: at each window's rise it stands at 1.199 V at MAC 0 and falls by
  about 4 mV a row to 1.170 V at MAC 7 (whether its header or the rows' load sets that droop was not probed), and
  the timing bitline trips 7 ps later at MAC 7 than at MAC 0. In the macro each row drives sixteen columns, not one, so that droop and
  the growth of the window may be larger there than in the slice. Why the slice's window is 16 ps longer than the
  reference deck's at MAC 0 is not yet traced. Both terms stay open.

CI time: what a bench costs, and a tolerance that did not hold
  The CPU budget was missed a second time (425.5 CPU-minutes on the last full run). A profile of the whole bench at
  tt, outside CI, gave 8,854 time points and 42,299 Newton iterations, with 91 % of the time in device evaluation
  (35 ms an iteration for about 3,900 devices). Each 20 ns cycle took 30 s when idle and 45 to 60 s when it
  converted or wrote, so the run scales with its cycle count. The mac slice at tt took 12,103 time points (3,170
  rejected) and 49,008 iterations, with about 350 accepted points in every cycle, idle or active, 160 of them in the
  5 ns after the CLK rise. abstol 1e-10 and 1e-9 changed the iterations by under 2 %. chgtol 1e-13 cut the time
  points of the first thirteen mac cycles from 6,178 to 2,463 and the time by half, but moved the level of MAC 3 by
  9.9 mV and VBOT by 11.4 mV at tt, so the default stays.

  What is left is the cycle count. The wake bench's 270 ns settling windows, and the twelve cycles before the whole
  bench's first MAC (READY after nine clocks), follow the ladder's wake-up. At tt VBOT stays near VDD until about
  120 ns, while the buffer's output gate climbs 0.5 V through its 0.6 pF Miller capacitor on the first stage's
  current, and it reaches its level at about 185 ns. A faster start-up that adds no power-down current was not
  designed in this pass. The replica fault now reruns the trim bench at tt alone, and the whole bench's centre pass
  of the trim search takes five cycles on both converters in place of eight on converter A. The clean-clone CI run
  of ebf0371 then took 401.1 CPU-minutes.

  The buffer was tried on the sequencer's EN, a clock before ctrl's ENA, as the footers are. In the wake bench at ss
  the first window then settled in 174.3 ns against 172.4 ns, because at ss VBOT is not held back by the buffer's
  start: it rises from 0.24 V to about 0.72 V within 30 ns of the first sample and then loses about half of
  its error each cycle on its way to 0.60 V, where the hold capacitor alone would leave a quarter. The buffer stays
  on ENA.

  The hold capacitor shares its charge through the sample switch's PMOS, which at ss sees VH near 0.6 V with little
  overdrive and does not finish within SMP. Three times the PMOS (and its dummy) left about 0.45 of the error each
  cycle and settled the wake bench's first window at ss in 149.8 ns against 172.4 ns, but the window after the
  reset pulse still took 185.2 ns against 186.4 ns. Its drains moved VBOT against the column's level 7 from -21.8 to
  -25.2 mV at ff, where the smallest tap margin at TRIM 100b fell from 15.1 to 11.8 mV, and the retention current
  rose from 1.4954 to 1.4958 uA. The switch was left as it was.

  In the third attempt the whole bench's converter-B columns hold c + 4 ones for c below 4 and 7 - c above, in place
  of 7 - c for every c, so that converter B reads a MAC value of the same parity as converter A. The search's odd and
  even probes then take two cycles each in place of four, and the centre pass reads the same values on each
  converter as before. At tt the run took 26 cycles against 30 and 1,285 s against 1,575 s in the last CI (on a
  machine with less load), kept TRIM 011b with 0 errors, and drew 582.0 uW against 586.3 uW. At ff it took 26
  cycles against 30 with the same code. At ss the search now ends at TRIM 011b in place of 100b, since MAC 7 at 010b
  is read on converter B, which reads it right, where converter A read 6, so that run adds a pass after the search
  and takes 26 cycles against 25. Every run gave 0 errors.

  A clean-clone CI run with that pattern passed both configurations and took
  431.7 CPU-minutes. The mac and trim benches, which had not changed, took 22 % longer than in the run of ebf0371,
  and scaled by them the run stands at about 353 CPU-minutes of that run's speed: the whole bench 7,439 s against
  an expected 8,860 s, the write bench 3,168 s against 4,246 s. The budget of 200 stays out of reach with every
  row, corner and sample kept.

  The write bench's operating point now starts from the idle state at the clock low (benches/write_idle.sp, a .nodeset
  on 270 nodes with the logic at 0 or VDD and the bias, timing bitline and stack nodes at fractions of VDD read at ss,
  1.08 V). Direct Newton converges there in 7 to 15 iterations at ss, tt and ff, where gmin stepping took 190 to 370,
  and the clock now rises at 0.25 ns instead of 1 ns, which saves 15 of 258 time points. Over 20 samples at 1.08 V and
  20 at 1.0 V every wwl_ns and flip_ns stayed within 0.012 ps, with no failure or upset, and ss sample 1 took 940
  Newton iterations against 1,292 and 7.2 s of CPU against 10.5 s. What was tried and not kept:

  - Logic levels alone as nodesets (about 400 nodes) left direct Newton diverging, so gmin stepping ran after its 100
    iterations and the operating point took 434. Newton needs the timing bitline load's preamp copies and tap
    ladder near their analog levels as well.
  - The eighteen precharge copies on PREB as one MIM of the same charge (10.3 fF each at tt, 9.5 to 11.0 fF from ss
    to ff) would remove 2 % of the devices. Every device after them then draws other mismatch values, though, so no
    sample can be held to its old figures (sample 1's slower flip moved from 0.463 to 0.408 ns). They stay.
  - vntol 1e-5 and abstol 1e-10 cut the transient's iterations by 1 % and 0.1 %.
  - The tail stays at 9.5 ns after the clock rise, since WEN closes only about 9.2 ns after it at ss, 1.0 V.

  The wake bench now stops at 704 ns, 2 ns after its second window, and reads the bits at 703 ns in place of
  707 ns. Its waveforms up to 704 ns are the same to the last digit, and it takes 1.4 % fewer time points at ss
  (10,760) and 1.5 % at ff (11,695). Two shorter timelines did not hold at ss. With every event 20 ns earlier (the power-up reset released
  3 ns before the first clock rise, PD falling 1.1 ns after it) and the same end, the run had 3.4 % fewer time
  points at ss and 3.8 % at ff, and VBOT agreed with today's to 0.2 mV up to the buffer's overshoot and to
  0.6 mV after it. The first window's settling at ss still moved from 172.4 to 171.1 ns, and to
  173.5 ns when the idle drivers of WROWX, TRIM0, TRIM1 and WDS were also moved onto the row inputs' driver. At the
  edge of the 10 mV band the worst trace closes its error by only about 0.25 mV a nanosecond at ss, so a few
  tenths of a millivolt of integration scatter moves that figure by more than a nanosecond. At ff every figure
  agreed (145.0 to 144.9 ns, 115.3 ns, 0.8724 to 0.8728 VDD). Moving the reset pulse 20 ns earlier as well, so
  that the hold capacitor takes one sample after the single-clock power-down in place of two, settled the second
  window at ss in 183.8 ns against 186.4 ns, because the second wake-up then starts from another hold level.
  The reset pulse stays 84 ns after PD falls.

  The clean-clone CI run of f07bb62 took 377.7 CPU-minutes with 4,194 s of wall time. The run of af3589e, with the
  same decks and every figure the same, took 413.4 while other simulations shared the machine.

ctrl: NGND 0.25 ns after WWL, not made
  The review asked for NGND to fall once the low write bitline is at ground, 0.2 to 0.3 ns after WWL rises, with BST
  0.1 to 0.2 ns later, so that the boost would help a weak cell while it flips. The low bitline is not at ground
  that early. The cell's pull-up still drives it, and at 0.25 ns it sits 54 to 90 mV above ground at ss and sf (the
  write-0 column still 63 to 70 mV at 0.4 ns). Once the ground switch opens, that current charges the floating NEG,
  and the boost couples only about 0.2 ns after BST, through the nbl's own buffer. NGND and BST in the nbl
  bench were driven from ideal sources at set delays after WWL (at the present timing they gave the bench's
  undershoot within 3 mV). At 0.25 and 0.40 ns the low bitline rose to about 250 mV before the boost, and the undershoot of the
  write-0 column was -11 mV at ss, -9 mV at sf, -64 mV at tt and -93 mV at ff against the row's -100 mV (fs gave
  -134 mV). The write got worse as well. In a copy of the write bench with the same sources, 5 of 200 samples at ss
  1.0 V did not flip (none at the present timing), and the slowest flip at 1.08 V took 0.99 ns against 0.53 ns. NGND
  needs about 0.5 ns after WWL at ss and sf for -120 mV, which is after the flips. A ctrl built for the timing (NGND
  from WEN through XBSD) gave NGND 0.24 to 0.37 ns after WWL and -53 mV at sf. Note also that T15 is the slow edge
  of an RC stage, so taking XNGA's input off it shortened the wordline by 0.14 ns at ss. The timing was left as it
  was. A boost that serves a flipping cell needs a change in the nbl (a larger or faster boost that couples as the
  switch opens), not in ctrl.

Slice: read wordlines that carry one column
  Each RWL of the slice drives one column, where a row of the macro carries sixteen. One extracted column's access
  gate and RWL wire take 2.55 fF with a one and 2.46 fF with a zero at tt, so a macro row carries about 40 fF and
  the slice's about 2.5 fF. With the other fifteen columns added as 37.7 fF on every RWL (schematic column, outside
  CI), level 7 rose by 10.5 mV at ff and by 14.3 mV at ss, and the replica error moved from -7.3 to -15.8 mV (ff)
  and from +13.8 to +0.6 mV (ss): the slower RWL edges shorten the cells' window, while WINC, the replica's window
  copy, carries only its seven stacks (2.7 fF) and the two trimdacs (10.4 fF). A matching load on WINC (27 fF, with trimdac B's 5.2 fF) gave
  -7.4 and +14.1 mV, the slice's figures without the load. With the extracted column, the load and seven more
  columns on mux A, level 7 sat 12.5 mV (tt) and 15.2 mV (ss) above the CI run's slice and the replica error was
  -14 mV (tt) and -13 mV (ss). The whole bench holds the sixteen real columns and is not affected.

  The load was tried in the slice with trimdac B's 5.2 fF on WINC and was not kept. The trim bench then gave 0 code
  errors after trim at tt, ff, sf and fs, but stopped at ss with "timestep too small" at 175.9 ns (reltol 1e-3;
  at 1e-4 it ran through with TRIM 011b and 0 errors after trim).
  The model's spacing error at ss rose from 4.7 % to 8.0 %, since the law takes the window of WINC for the columns
  as well, and the model's load deck found no operating point at ss, mismatch sample 2, once VBOT from the
  reference deck had moved. The slice keeps its one column until those three are resolved; the open item stands in
  signoff/pending.

Mux: the unselected switches leak at ff
  In the slice with seven more extracted columns on mux A and every RWL at a macro row's load (outside CI), level 7
  sat 20.9 mV lower at ff (MAC 1: 10.6 mV) when the seven columns held ones than when they held zeros; at tt and
  ss the two patterns agreed within 1.1 mV. A column whose cells hold zeros floats at its precharge level, and the
  RWL edge lifts it through the access devices to 1.40 V (schematic columns, ff), above the unselected PMOS
  switches' gates at VWL, which droops to 1.27 V in the window. A column of ones falls to ground and then to
  -0.09 V at the RWL's fall, below the unselected NMOS switches' gates at ground. Either way the seven 24 um PMOS or
  2 um NMOS switches conduct in weak inversion at ff, 85 C and move the selected input in the window and in the
  hold. The whole bench's pattern gives 0 code errors at five corners, but data written after the trim search can
  move a level at ff by about a quarter of a step. With the unselected PMOS gates pulled up from VDD in place of
  VWL, so that they do not droop with the row drivers, the difference at level 7 fell only to 15.4 mV (a probe on
  the extracted columns), since the idle bitline still rises to 1.39 V and a discharged one still falls below
  ground. A probe with T switches, each switch twice in series with the middle node pulled to ground by a 0.5 um
  NMOS while unselected, brought the two patterns within 1.6 mV at ff. The clamp's leakage then pulls the input
  down by an amount that does not depend on the data (level 0 by 19 mV), the smallest step at ff fell from 73 to
  68 mV, and the series resistance doubles where the mux is already slow at the bottom of the range at ss. It was
  not run at ss and not made, and the item stands in signoff/pending.

Buffer: wake-up past 200 ns at slow transistors and 85 C
  At ss, 1.08 V, 85 C with wcs passives, a crossing of the specification's ranges, the wake bench's ladder came
  within 10 mV 216.8 ns after PD fell, against 200 ns (the whole macro in a probe: 220.5 ns). Hot leakage held
  VBOT near VDD through the power-down while the output device's gate D2 was clamped to ground, so the Miller
  capacitor held about 1 V, where it holds about 0.13 V in operation. Once ctrl enabled the buffer, 59.5 ns after
  the release, the first stage's few microamps took about 45 ns to lift D2 to the output device's threshold and
  then slewed VBOT down at about 5 mV/ns. The wake bench ran only at the five sign-off corners, where ss is cold
  and VBOT starts at 0.23 V, and the crossings had not included it.

  The buffer now has a one-shot of about 15 ns from its enable, run from the enable line itself, that ties D2 to
  VBOT and switches a diode onto VBOT, so VBOT falls to the output device's diode voltage in a few nanoseconds and
  the loop takes over near its operating point. A tapering pull-up on D2 in place of the diode was tried in a probe
  of the buffer and ladder and not kept, because its kick follows the corner (VBOT fell to 0.22 V at ff with a 1 um
  device). With the preset alone the retention bench read 1.5008 uA at ff against 1.5 uA, since the macro wakes
  briefly before that bench's power-down, VBOT entered it at its working level and the ladder recharged through
  its top switch's leakage during the bench's window. A PMOS now holds VBOT at VDD in power-down, so the ladder
  settles within about 0.3 us of entry and every wake-up starts from VDD. The wake bench then gave 155.8 ns at ss
  and 85 C and 159.7 ns at ss, and the retention bench 1.4138 uA. A longer run of its deck with every cell at one
  read 1.4268 uA 8 us into the power-down.

Model load deck: no operating point in two mismatch samples
  With the buffer's wake-up preset in place the model's reference deck handed the load deck a slightly different
  VBOT, and the load deck (which holds no buffer) found no operating point at ss and at sf in mismatch sample 2.
  Newton, gmin and source stepping failed, and ngspice's transient operating point then stopped on a singular
  matrix inside a ladder segment at its default 100 ns steps. Nodesets on the precharge's host driver, on the
  flash's output keepers or on the idle bitlines, the sparse solver and up to 5,000 Newton iterations each moved the
  failure to another sample. The deck now runs the transient operating point at 10 ns steps over the default
  10 us. It then converges in all fifteen runs of the five corners. In a sample where the default steps had
  converged (sf, sample 1) the idle bitlines, the hold node and the converter input land within 1 uV of the
  default's point, the column's capacitance at level 7 moves by 0.01 fF and the model's code errors of that sample
  by 0.02 percentage points.
