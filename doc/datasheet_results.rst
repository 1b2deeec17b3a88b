.. Written by tools/results_table.py from a signoff run's table; edit the generator, not this file.

Run: CI, bash .ci/run on a clean clone of commit 5981e62 (per-corner values in build/signoff/finmac/spec/table.md). The model rows are not measured because ss gives no figure; at tt, ff, sf and fs the same run gave 0.29 to 9.76 % spacing error and 0 to 0.112 % code errors after trim over two samples each.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Status
   * - Write failures, 200 mismatch samples, ss 1.08 V -40 C, 2 ns WWL
     - at most 0
     - 0 at ss sample 1
     - met on the schematic
   * - Unselected cells upset in the written column, same samples
     - at most 0
     - 0 at ss sample 1
     - met on the schematic
   * - Write failures at 1.0 V (stretch)
     - at most 0
     - 0 at ss vdd=1.0 sample 1
     - met on the schematic (stretch)
   * - NBL undershoot of the low write bitline
     - at least -250, at most -100
     - -132.69 mV (range -167.44 to -132.69, worst at sf)
     - met on the schematic
   * - Minimum spacing between adjacent MAC levels
     - at least 50
     - 67.25 mV (range 67.25 to 87.36, worst at ss)
     - met on the schematic
   * - MAC-and-convert cycle
     - at most 20
     - 12.033 ns (range 10.897 to 12.033, worst at ss)
     - met on the schematic
   * - Code errors for MAC 0 to 7 after trim (extracted column, schematic converters)
     - at most 0
     - 0 at tt
     - met on the schematic
   * - Power-down release to the ladder within 10 mV
     - at most 200
     - 163.7 ns (range 93.9 to 163.7, worst at ss)
     - met on the schematic
   * - Retained bits lost across power-down and wake-up
     - at most 0
     - 0 at tt
     - met on the schematic
   * - Retention current in power-down
     - at most 1.5
     - 3.3868 uA at ff
     - missed on the schematic
   * - Active power at 50 MHz
     - at most 600
     - 590 uW at tt
     - met on the schematic
   * - Whole circuit at typical: pattern and MAC code errors after trim
     - at most 0
     - 0 at tt
     - met on the schematic
   * - Whole circuit at every corner: pattern and MAC code errors after trim
     - at most 0
     - 0 at tt
     - met on the schematic
   * - Phase margin of the replica buffer loop with its ladder load
     - at least 45
     - 64.27 deg (range 64.27 to 74.413, worst at ff)
     - met on the schematic
   * - Model minimum level spacing against the transistors'
     - at most 10
     - no figure
     - not measured
   * - Model code errors after trim, 1,000 mismatch samples
     - at most 1
     - no figure
     - not measured
   * - Model code errors before trim (stretch)
     - at most 5
     - no figure
     - not measured (stretch)
   * - Self-checking sequencer bench failures (Icarus and Verilator)
     - at most 0
     - 0 at tt
     - met
   * - Unknown outputs after reset (Icarus)
     - at most 0
     - 0 at tt
     - met
   * - Routing violations of the sequencer (OpenROAD, sg13g2_stdcell)
     - at most 0
     - 0 at tt
     - met
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0
     - 4.428 ns at tt
     - met
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0
     - 0.129 ns at tt
     - met
