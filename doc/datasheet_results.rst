.. Written by tools/results_table.py from a signoff run's table; edit the generator, not this file.

Run: CI, bash .ci/run on a clean clone of commit f07bb62 (later commits change documents only).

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
     - -129.44 mV (range -162.75 to -129.44, worst at sf)
     - met on the schematic
   * - Minimum spacing between adjacent MAC levels
     - at least 50
     - 65.71 mV (range 65.71 to 84.56, worst at ss)
     - met on the schematic
   * - MAC-and-convert cycle
     - at most 20
     - 12.209 ns (range 11.007 to 12.209, worst at ss)
     - met on the schematic
   * - Code errors for MAC 0 to 7 after trim (extracted column, schematic converters)
     - at most 0
     - 0 at tt
     - met on the schematic
   * - Power-down release to the ladder within 10 mV
     - at most 200
     - 186.4 ns (range 115.3 to 186.4, worst at ss)
     - met on the schematic
   * - Retained bits lost across power-down and wake-up
     - at most 0
     - 0 at tt
     - met on the schematic
   * - Retention current in power-down
     - at most 1.5
     - 1.4954 uA at ff
     - met on the schematic
   * - Active power at 50 MHz
     - at most 600
     - 582 uW at tt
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
     - 4.716 % (range 0.094 to 4.716, worst at ss)
     - met on the schematic
   * - Model code errors after trim, 1,000 mismatch samples
     - at most 1
     - 0.3711 % (range 0.0016 to 0.3711, worst at sf sample 2)
     - met on the schematic
   * - Model code errors before trim (stretch)
     - at most 5
     - 2.5164 % (range 0 to 2.5164, worst at sf sample 1)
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
   * - Lowest stored one during wake-up, sparse and dense columns, as a fraction of VDD
     - at least 0.8
     - 0.87241 (range 0.87241 to 0.91037, worst at ff)
     - met on the schematic
   * - Code errors for MAC 0 to 7 after trim at typical (extracted column, schematic converters)
     - at most 0
     - 0 at tt
     - met on the schematic
