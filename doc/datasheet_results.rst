.. Written by tools/results_table.py from a signoff run's table; edit the generator, not this file.

Run: CI, bash .ci/run on a clean clone of commit 5a2ce6f (per-corner values in build/signoff/finmac/spec/table.md).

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
     - 65.33 mV (range 65.33 to 87.59, worst at ss)
     - met on the schematic
   * - MAC-and-convert cycle
     - at most 20
     - 12.032 ns (range 10.897 to 12.032, worst at ss)
     - met on the schematic
   * - Code errors for MAC 0 to 7 after trim (extracted column, schematic converters)
     - at most 0
     - 0 at tt
     - met on the schematic
   * - Power-down release to the ladder within 10 mV
     - at most 200
     - 178.6 ns (range 114.4 to 178.6, worst at ss)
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
     - 577.6 uW at tt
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
     - 3.097 % (range 0.056 to 3.097, worst at ss)
     - met on the schematic
   * - Model code errors after trim, 1,000 mismatch samples
     - at most 1
     - 0.7758 % (range 0 to 0.7758, worst at ss sample 2)
     - met on the schematic
   * - Model code errors before trim (stretch)
     - at most 5
     - 0.8281 % (range 0 to 0.8281, worst at ss sample 2)
     - met on the schematic (stretch)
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
