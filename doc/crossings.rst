Corner crossings
================

The five sign-off corners tie the transistor corner to one end of the supply and temperature ranges and to one
set of passives. ss runs at 1.08 V and -40 C with high rppd and MIM values (wcs), and ff at 1.32 V and 85 C with
low ones (bcs). Several blocks of FINMAC depend on those pairings. ctrl times every phase with rppd and MIM delay
stages but ends WIN on a timing bitline of read stacks, the boost capacitor is a MIM against MOS and wire load, and
the preamps, the buffer and the ladder take their currents from rppd. Each block's shortest bench therefore ran
once at five crossings that the specification's ranges allow, to see whether a block stops working or misses a row
once the pairings are broken.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - rppd and MIM
     - Command (from the project's root)
   * - a, slow and hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - ``signoff sim signoff/finmac.toml BENCH --corner ss --at vdd=1.08 --at temp=85 --samples 0``
   * - b, fast and hot at the low supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - ``signoff sim signoff/finmac.toml BENCH --corner ff --at vdd=1.08 --at temp=85 --samples 0``
   * - c, fast and cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - ``signoff sim signoff/finmac.toml BENCH --corner ff --at vdd=1.32 --at temp=-40 --samples 0``
   * - d, slow MOS, low passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - ``signoff sim tools/crossings.toml BENCH --corner ss_bcs --samples 0``
   * - e, fast MOS, high passives
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - ``signoff sim tools/crossings.toml BENCH --corner ff_wcs --samples 0``

BENCH is write, nbl, comparator, buffer or mac. The kit's bcs passives are 10 % low (rppd 234 Ohm/sq, MIM
0.9 of typical) and wcs 10 % high. Note that ``--at`` takes one name at a time, so supply and temperature need one
flag each. The signoff corners fix the passives to the MOS corner, so crossings d and e need a configuration of
their own, tools/crossings.toml, which stays outside signoff/ because ``make signoff`` runs every configuration
there.

Results
-------

Every figure below is from the schematic, on the nominal sample (no mismatch), one run per crossing, made by the
command of its column in the table above. The column was simulated as its schematic with estimated wire loads,
as before it was drawn, so the extracted column is not covered here and ``--schematic`` alone will not give the
same figures now. The ss and ff columns repeat the same benches at the sign-off corners for comparison. Their
write and comparator figures come from ``signoff sim signoff/finmac.toml write comparator --corner tt,ss,ff
--samples 0`` and the rest from the last full ``signoff run`` on the same circuits. Where a bench prints a figure
twice (one per written polarity, or the two passes of MAC 0 to 7), the worse one is given.

.. list-table::
   :header-rows: 1

   * - Bench: figure
     - Limit or budget
     - a
     - b
     - c
     - d
     - e
     - ss
     - ff
   * - write: failures, upsets
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - write: flip_ns (slower cell)
     - within WWL
     - 0.226
     - 0.164
     - 0.097
     - 0.214
     - 0.101
     - 0.210
     - 0.117
   * - write: wwl_ns
     - 2 ns in the write row
     - 1.97
     - 1.09
     - 0.82
     - 1.73
     - 1.07
     - 2.05
     - 0.86
   * - nbl: undershoot_mv (least negative)
     - -250 to -100
     - -160.1
     - -141.1
     - -177.0
     - -138.0
     - -202.4
     - -159.9
     - -174.7
   * - nbl: undershoot_mv (most negative)
     - -250 to -100
     - -167.1
     - -150.5
     - -184.8
     - -143.8
     - -209.9
     - -164.9
     - -184.4
   * - nbl: ngnd_to_bst_ps
     - 150 to 200 planned
     - 339
     - 176
     - 117
     - 304
     - 143
     - 346
     - 125
   * - comparator: decision_ns at 5 mV
     - 0.5 budget
     - 0.575
     - 0.453
     - 0.256
     - 0.567
     - 0.324
     - 0.576
     - 0.327
   * - comparator: kick_mv
     - 2 budget
     - -2.94
     - -1.23
     - 0.45
     - -2.85
     - 0.39
     - -2.08
     - -0.99
   * - comparator: offset_mv (nominal)
     - sigma 5 budget
     - 0.05
     - 1.05
     - 1.05
     - -0.94
     - 1.05
     - 0.05
     - 1.05
   * - comparator: memory_mv
     -
     - 0.45
     - 0.55
     - 0.53
     - 0.62
     - -1.24
     - 0.55
     - -0.03
   * - comparator: tail_mv at the lowest tap
     - 100 (tail headroom)
     - 316
     - 381
     - 414
     - 240
     - 496
     - 246
     - 490
   * - buffer: phase_margin_deg
     - 45 (60 planned)
     - 70.1
     - 64.5
     - 68.7
     - 68.6
     - 69.2
     - 74.0
     - 63.9
   * - buffer: unity-gain frequency, MHz
     -
     - 9.0
     - 13.7
     - 28.2
     - 19.0
     - 13.0
     - 14.1
     - 17.3
   * - buffer: dc_gain_db
     -
     - 50.3
     - 49.2
     - 55.9
     - 54.5
     - 51.0
     - 54.9
     - 50.6
   * - buffer: tail_v
     - 0.1 (tail headroom)
     - 0.355
     - 0.413
     - 0.449
     - 0.269
     - 0.531
     - 0.274
     - 0.523
   * - mac: min_spacing_mv
     - 50
     - 68.04
     - 66.55
     - 88.86
     - 69.72
     - 77.62
     - 68.13
     - 79.11
   * - mac: cycle_ns
     - 20
     - 12.05
     - 11.29
     - 10.82
     - 12.04
     - 10.90
     - 12.04
     - 10.91
   * - mac: min_margin_mv (level to nearest tap)
     -
     - 18.81
     - 3.80
     - 21.36
     - 19.92
     - 0.85
     - 18.60
     - 0.72
   * - mac: replica_error_mv
     - a quarter step
     - 14.79
     - -0.47
     - 15.74
     - 13.95
     - -5.08
     - 14.68
     - -4.05
   * - mac: code errors, MAC 0 to 7 twice
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - mac: kick_input_mv
     - 2 budget
     - -12.7
     - -10.2
     - -6.0
     - -13.6
     - -7.7
     - -12.3
     - -8.5
   * - mac: last step over first step
     - 0.9 budget
     - 0.95
     - 0.97
     - 0.93
     - 0.855
     - 0.98
     - 0.86
     - 0.98
   * - mac: level 7, V
     -
     - 0.580
     - 0.606
     - 0.661
     - 0.518
     - 0.761
     - 0.534
     - 0.752

Findings
--------

No block stops working at a crossing, and every locked row holds there: no write failure or upset, undershoot
between -138.0 and -209.9 mV, smallest step 66.55 mV or more, cycle 12.05 ns or less, phase margin 64.5 degrees
or more, and no code error. The misses below are against budgets of the plan, not against rows, and each of them
is already seen at ss or ff, where the crossing makes it somewhat better or worse.

Tap margin at fast and hot (b and e)
  MAC 1 lies only 3.80 mV (b) and 0.85 mV (e) below tap 1, against 0.72 mV at ff, while at a, c and d the
  smallest margin is 18.81 mV or more. No row conducts at MAC 0, so the drop from the released converter input to
  MAC 0 is the trimdac's shift at the default code. With ff transistors at 85 C it is 2.0 to 6.5 mV (b, e and
  ff), against 18 to 31 mV at a, c, d and ss. MAC 0 then stays 1 to 6 mV above VDD, because the precharge
  pedestal (7.7 to 8.8 mV) is hardly taken back, while the ladder hangs from VDD, so the upper levels crowd their
  taps. This is the trim step that is already half its size at tt, shrinking further when fast devices run hot.
  Why it depends on temperature this strongly has not been probed yet. With mismatch, margins this small will
  give code errors at the default code. The trim search was not run at the crossings.

Comparator speed and kick at slow crossings (a and d)
  The latch decides in 0.575 ns (a) and 0.567 ns (d) against the 0.5 ns budget, the same as at ss (0.576 ns), so
  the slow transistors set it whatever the temperature or passives. The kick is larger at a and d (-2.94 and
  -2.85 mV) than at ss (-2.08 mV) at the same decision time. Its cause has not been probed. Both figures stand
  with the comparator budgets already listed.

Bow at the bottom of the range (d)
  With low passives the slow slice swings further (first step 81.5 mV, 79.2 mV at ss), so level 7 falls to
  0.518 V (0.48 of VDD, 0.534 V at ss) and the last step is 0.855 of the first (budget 0.9, 0.86 at ss). The cause
  is read as the mux's time constant rising at the bottom of its range at ss, a range that the lower level reaches
  further into.

Wordline width
  ctrl's write pulse follows the passives and the supply. It reaches 2 ns only at ss with wcs passives (2.05 ns)
  and comes out at 1.73 ns at d and 1.97 ns at a. The write row asks for a 2 ns pulse at ss, 1.08 V, -40 C, where it
  is met. At every crossing the cell flips within a sixth of the pulse.

NGND to BST
  BST follows NGND by 339 ps (a) and 304 ps (d) against the planned 150 to 200 ps, as at ss (346 ps). The
  undershoot row still holds at every crossing, from -138.0 mV (d, the smallest boost capacitor) to -209.9 mV
  (e, the largest).

Converter-input kick in the slice
  The mac bench's kick at the decision instant is -6.0 to -13.6 mV against the 2 mV budget, in line with the
  sign-off corners (-8.5 to -12.3 mV), so it is no effect of the crossings.

Run cost
--------

With one ngspice thread, the write, nbl, comparator and buffer benches together took 68 to 85 s of wall time at
each crossing (write alone 11 to 13 s), and mac 482 to 558 s. The five crossings took about 50 minutes of one core.

On the circuit as it stands now
-------------------------------

After the runs above the preamp tail went from 8 uA to 5 uA, the ladder's top segment was graded, the timing
bitline's read gates were tied to ENA and the column was drawn. The mac slice and the comparator bench ran again
at the five crossings, with the extracted column and the same commands (``signoff sim ... mac comparator``). Every
row still holds, and the hot fast crossings no longer leave a level next to a tap.

.. list-table::
   :header-rows: 1

   * - Figure
     - a
     - b
     - c
     - d
     - e
   * - mac min_spacing_mv
     - 67.88
     - 63.92
     - 86.14
     - 69.72
     - 71.08
   * - mac cycle_ns
     - 12.023
     - 11.264
     - 10.812
     - 12.026
     - 10.885
   * - mac min_margin_mv (before trim)
     - 17.46
     - 25.24
     - 24.00
     - 16.17
     - 26.79
   * - mac replica_error_mv
     - 16.28
     - 2.35
     - 19.81
     - 17.07
     - -0.43
   * - mac kick_input_mv / pedestal_mv
     - -10.9 / 11.0
     - -8.8 / 6.9
     - -4.4 / 7.2
     - -11.6 / 12.0
     - -6.2 / 7.8
   * - comparator decision_ns
     - 0.555
     - 0.443
     - 0.251
     - 0.569
     - 0.321
   * - comparator kick_mv / memory_mv
     - -1.90 / -1.23
     - 0.38 / -1.23
     - 1.58 / -3.22
     - -1.81 / -0.59
     - 1.21 / -6.97
   * - comparator input capacitance (fF)
     - 57.9 to 75.6
     - 69.9 to 80.8
     - 61.8 to 81.1
     - 54.7 to 76.4
     - 73.0 to 117.0

Two budgets are still missed. The comparator decides in 0.555 and 0.569 ns at the slow crossings (budget 0.5 ns),
and at e its cycle-to-cycle memory grew to 7.0 mV, since the 38 kOhm loads with wcs passives settle more slowly
after a low cycle. Both stand in signoff/pending under the comparator budgets.
