Design review
=============

The plan was reviewed before design work against the requirements alone. Each fault found is listed below with its
severity, the fix carried into the design, and the bench or run that covers it. Figures quoted here come from the schematic at
tt unless a corner is named. A fix still open stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - DR-1: at ss and sf a 60 mV mean step with a 0.8 last-to-first ratio gives a smallest step under 50 mV, and a
       fixed timing capacitor does not see extracted RBL capacitance
     - high
     - the smallest step is budgeted (58 mV on the schematic), and WIN ends on a timing bitline in ctrl that carries a
       copy of the selected RBL load (rblload)
     - mac bench, min_spacing_mv at five corners (77.9 mV at tt)
   * - DR-2: seven StrongARM inputs kick the floating converter input by about 0.2 V at the strobe
     - high
     - a static preamplifier ahead of each StrongARM latch
     - mac bench kick_input_mv and kick_tap_mv; comparator bench kick_mv
   * - DR-3: NEG grounded until BST falls gives about -60 mV of undershoot
     - high
     - ctrl drives a separate NGND phase, and BST is NGND delayed by an RC stage of about 0.2 ns
     - nbl bench undershoot_mv at five corners
   * - DR-4: CSEL 0 to 3 leaves half of each converter's comparators unexercised
     - medium
     - the whole bench converts CSEL 0, 7, 1, 2, 3 at the trim code (the search's first pass where it keeps the
       centre code, else a pass after the search), so converter A reads MAC 0, 1, 2, 3 and 7 and converter B
       MAC 4, 5, 6, 7 and 0, every comparator of both fires and stays quiet, and every select bit toggles
     - whole bench codes at five corners; planted fault flashb_tap (flash B's fifth comparator on TAP4), which
       the whole bench at tt catches (converter B read MAC 4 as 5 on a patched copy)
   * - DR-5: span errors (buffer offset, pedestal, load mismatch, bow) survive the common trim
     - high
     - buffer offset budget, dummy on the sample switch, the replica load built from the column path's own cells
     - trim bench errors_before and errors_after; the model's span and bow terms and its code errors over 1,000
       samples at five corners; planted fault replica_read_length, caught by the trim bench at tt (codes_after_trim_typ)
   * - DR-6: EN rose only on a PD falling edge, so a reset with PD low never raised READY
     - high
     - EN follows the synchronised PD level after reset, and the READY counter restarts at every rise of EN
     - wake bench (RST_N pulsed with PD low, the sequencer as sg13g2_stdcell transistors): the ladder settled
       131.7 ns after the reset at tt and 114.4 to 167.1 ns over the five corners (CI); logic bench in Icarus and
       Verilator (RST_N pulsed with PD high and low, 0 failures) and the Icarus reset test
   * - DR-7: PD during a write cut the wordline short
     - medium
     - PD is taken at a CLK rise and ctrl registers EN at the cycle start, so an open write always completes
     - wake bench data_errors with PD raised 1.8 ns into a write: 0 at all five corners (CI)
   * - DR-8: a column of ones with sixteen rows active leaves 11 mV on the next MAC
     - medium
     - RBL and converter-input precharge devices of 8 um each, for a node of about 600 fF from 0 V within PRE at fs
     - mac bench, cycle with all rows active followed by MAC 0 to 7: the next MAC 0 moved 0.3 mV at tt
   * - DR-9: a 5 ps step cap puts CI near two hours
     - high
     - every bench uses a TSTEP of 50 ps and leaves the step to the simulator
     - CI wall time and per-bench times printed by .ci/run
   * - DR-10: tap capacitors sized for the full kick make the slowest tap mode 36 ns
     - medium
     - with preamplifiers the kick is small, so the tap capacitors are sized for a 15 ns slowest mode
     - wake bench settle_ns at five corners

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - W-1: the wake bench started with the hold capacitor charged, and the settling budget left out the
       synchroniser and a discharged CH
     - high
     - ctrl holds SMP and PRE on while EN is low, so CH starts at VDD after any power-down; CH is sized near half
       the replica load so that charge sharing settles in about four cycles
     - wake bench starts with CH at 0 V and releases PD 1.1 ns after a CLK rise: 159.5 ns at tt
   * - W-2: the retention row left out the sequencer's clock and leakage current
     - medium
     - CLK runs for three rises after PD rises and then stops low; the retention bench gives exactly those three
       rises and holds the sequencer synthesised onto sg13g2_stdcell as transistors on its own source (0.200 uA of
       the macro's 1.495 uA at ff, doc/retention.rst)
     - retention bench at ff, idd_ua and the sequencer's row of the group table
   * - W-3: writes just after PD falls were lost without a sign to the host
     - medium
     - writes are accepted from the third CLK rise after PD falls, and ctrl takes EN only at a CLK rise; the whole
       bench writes from exactly that edge
     - whole bench pattern read-back, bit_errors

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - RV-1: the levels followed a geometric law (steps from 153 mV down to 76 mV at tt), the span was 0.97 V
       against about 0.45·VDD, and the replica held VH 115 mV above level 7
     - high
     - a converter-input capacitor in the mux cell (copied in rblload, so the replica and the timing bitline see
       it) lengthens the window, and twelve stacks on the timing bitline end it at a span near 0.45·VDD; the slice
       with the extracted column and the converter inputs' wire estimate keeps every level 33.3 mV (tt), 27.7 (ss),
       17.8 (ff), 28.6 (sf) and 38.0 mV (fs) from both taps before trim, each above a quarter of the smallest step,
       with the replica -3.5 mV from the untrimmed level 7 at tt and -20.5 mV at ff (listed)
     - mac bench: every level, its margin to the two taps around it (min_margin_mv) and replica_error_mv, at five
       corners
   * - RV-2: NMOS inputs of the preamps and the buffer had no tail headroom with the lowest tap at ss, -40 C
     - high
     - input devices sized for weak inversion (VGS 0.34 V at 2 uA at ss, -40 C); the preamp tail keeps 246 mV and
       the buffer's 274 mV at ss with the input at 0.55·VDD
     - comparator bench tail_mv and buffer bench tail voltage at ss
   * - RV-3: the precharge devices' release lifted the converter input by 15 to 35 mV, a span error against a
       ladder whose top is VDD
     - medium
     - the precharge devices' gate edge was left as it is (pedestal 8.5 mV at tt in the slice); the untrimmed input
       sits 24 to 49 mV above VDD by the strobe, so the ladder's top segment is short by 30 mV of a step, which
       with the converter inputs' wire estimate took the smallest tap margin at ff from 0.7 mV to 17.8 mV
     - mac bench pedestal_mv at five corners
   * - RV-4: the strobe kicked the converter input by 10 to 25 mV
     - medium
     - kick-cancelling dummies driven by STB itself, preamp ahead of the latch; with the 5 uA preamp the
       comparator bench gives 1.1 mV at ss on a shared node, the tt slice 10 mV 0.25 ns after the STB rise
       (listed)
     - mac bench kick_input_mv; comparator bench kick_mv
   * - RV-5: rblload and preamp were used across files, so signoff could not build ctrl
     - high
     - both are leaf cells in files of their own (ip/rblload.sp, ip/preamp.sp)
     - mac, trim, wake and whole benches run in signoff
   * - RV-6: the write and nbl benches ran on host pulses, not on ctrl's NGND and BST
     - medium
     - both benches are driven by ctrl
     - write and nbl benches at their corners
   * - RV-7: the write flip time (0.17 to 0.41 ns) against a 2 ns pulse did not show what the assist buys
     - low
     - a write sweep with and without the boost (``make writesweep``): 0 failures from 1.0 V to 1.32 V at ss,
       and the cell flips 0.10 to 0.31 ns after WWL rises, before NGND opens the ground switch, so the boost is a
       reserve for a cell that is still unflipped about 1 ns into the pulse
     - write sweep document and the datasheet's plot (schematic column, 20 samples a point)

Review of the drawn macro
-------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - RV-8: retention 3.39 uA at ff, 1.32 V, 85 C against 1.5 uA; a read device holding a one leaks about
       6.5 nA through its gate, and the bench never held every cell at one
     - high
     - read stacks return to a read ground RVSS per column, pulled to VDD in power-down; wordline drivers and
       mux decode under a long PMOS header with their lines clamped low; flash supplies gated with QA and QB held
       low; preamp tails stacked; the retention bench holds every cell at one and a checkerboard, each block group
       on its own supply (doc/retention.rst)
     - retention bench at ff, idd_ua and the group table
   * - RV-9: a read ground that falls fast at wake-up pulls a stored one down through the read device's gate
     - high
     - the footers' gates rise through a 10 kOhm rppd from ctrl (about 0.9 pF of gates, so about 20 ns)
     - wake bench lowest_one_vdd for a sparse and a dense column, row wake_lowest_one (at least 0.8)
   * - RV-10: NGND opens about 0.6 ns after WWL rises (1 ns at ss), after a weak cell has flipped, so the boost
       decides no write
     - medium
     - not changed: NGND at 0.25 ns and BST at 0.40 ns after WWL, from ideal sources in scratch copies of the nbl
       and write benches, broke the undershoot row at four corners and left 5 of 200 samples unwritten at ss,
       1.0 V, because the cell charges the floating NEG before the boost couples; the fix belongs in the nbl and
       stays in signoff/pending. The write margin is 144 mV with the boost and without it (make writemargin)
     - nbl bench undershoot at five corners; write sweep with the boost on and off; make writemargin (schematic
       column, 40 samples at ss, 1.08 V, -40 C)
   * - RV-11: CI took 446 CPU-minutes, over what a machine of two cores can run in 120 minutes
     - medium
     - relaxed tolerances and lighter operating points where a tight run agreed, the replica fault on the trim
       bench at tt alone, the whole bench's centre pass of the trim search in five cycles on both converters and
       its odd and even probes in two, the write bench's operating point by direct Newton from its idle state;
       .ci/run prints its CPU total. Not met after three recorded attempts: the clean-clone run of f07bb62 took
       377.7 CPU-minutes, and runs of the same decks 405.4 to 433.6 as the machine's load and speed varied; the
       row stands in signoff/pending with a profile of where the time goes (doc/failures.rst)
     - .ci/run's CPU total, recorded in the README
   * - RV-12: wake.sp, retention.sp and whole.sp included the standard cells by a fixed kit path
     - low
     - ``make rtl`` copies the cell netlist from $(PDK_ROOT) into build/kit, and the decks include it through $ROOT
     - wake, retention and whole benches in CI
   * - RV-13: the whole deck at reltol 1e-3 with trapezoidal integration stopped on a denser write pattern
     - low
     - the whole bench runs Gear at reltol 1e-3, which also ran through on a denser pattern (every row written,
       both values in every column) at tt with 0 errors
     - make wholedense, a recorded run outside CI at tt (doc/failures.rst)

Review of the read-ground plan
------------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - RG-1: one footer for the whole array rises with the other fifteen columns' data
     - high
     - one RVSS rail and footer per column (two 12 um devices in series), copies in the replica (the same) and on
       the timing bitline (scaled to twelve stacks); the footer rises 10.5 mV at MAC 7 at tt, 9.4 mV at ss and
       12.4 mV at ff
     - mac bench footer_mv, levels, margins and replica error at five corners
   * - RG-2: a ramp timed from ctrl's enable eats the wake-up margin
     - high
     - the footers take OFF, the NOR of EN and its registered copy, so they turn on with EN, a clock before ctrl
       registers it, and stay on until ctrl has finished its last cycle
     - wake bench settle_ns and ready_ns at five corners
   * - RG-3: a retention bench entered through RST_N hides a macro that is still enabled
     - high
     - the ports ask for three CLK rises after PD rises; the retention bench enters from the PD pin with exactly
       those rises, stops CLK and gives no figure while EN or ctrl's registered EN is high
     - retention bench
   * - RG-4: a ramp sized on the slice depends on the data and on how long the power-down lasted
     - medium
     - the footers' gates rise through a resistor whatever the columns hold; the slice carries the other fifteen
       columns' footer gates as 0.72 pF
     - wake bench lowest stored one for a sparse and a dense column, after the power-down from power-up and after
       one in which OFF is high for a single clock
   * - RG-5: the periphery's off devices draw 1.7 to 2.0 uA in power-down
     - high
     - a 120 um by 1 um PMOS header in ctrl feeds the wordline drivers, their copies and the mux decode (VWL),
       with RWL, WWL and the selects clamped from OFF; a 40 um by 0.5 um header over each flash; the rblload tail
       copies and the preamp tails stacked with a short device
     - retention bench group table

Found in the design's own runs
------------------------------

Faults that the project's own probes found after the reviews above, outside CI. Those not fixed stand in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - The slice's read wordlines carry one column, where a row of the macro carries sixteen (about 2.5 fF against
       40 fF), so the slice's level 7 sits 10 to 15 mV low and its replica error is off by 8 to 13 mV
     - medium
     - not made: the load in the slice, with a matching load on WINC, was tried and stopped the trim bench at ss
       and moved the model's spacing error (doc/failures.rst)
     - probes of the mac slice at tt, ss and ff outside CI; the whole bench holds the real rows
   * - At ff the mux's unselected switches leak the other columns' bitlines into the selected input, moving level 7
       by up to 20.9 mV with the other columns' data
     - high
     - not made: T switches with a clamped middle node held the two patterns within 1.6 mV at ff in a probe, at
       the cost of a 19 mV lower level 0, smaller steps and twice the series resistance (doc/failures.rst)
     - probes of the mac slice with seven more columns on mux A at tt, ss and ff outside CI
   * - At ss, 1.08 V, 85 C the ladder settled 216.8 ns after PD fell, limit 200 ns
     - low
     - VBOT held at VDD in power-down, and a 15 ns one-shot diode-connects the output device at wake-up
     - wake bench at ss and 85 C
