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

BENCH is write, nbl, comparator, buffer, mac or wake. The kit's bcs passives are 10 % low (rppd 234 Ohm/sq, MIM
0.9 of typical) and wcs 10 % high. Note that ``--at`` takes one name at a time, so supply and temperature need one
flag each. The signoff corners fix the passives to the MOS corner, so crossings d and e need a configuration of
their own, tools/crossings.toml, which stays outside signoff/ because ``make signoff`` runs every configuration
there.

Crossing a is also a row of signoff/finmac.toml: the wake bench runs in CI at ss with the temperature at 85 C and
is held to the wake-up limit there.

Benches run
-----------

At each of the five crossings the write, nbl, comparator, buffer, mac and wake benches ran once, by the command of
its row with those six names as BENCH. No other bench ran there. The trim, whole, retention and model benches were
not run at any crossing, so the rows that they judge (codes after trim, the whole circuit's codes, active power,
retention current and the model's rows) are claimed at the five sign-off corners only. The logic and flow benches
have no corner.

Results
-------

Every figure below is from one run per bench and crossing on the nominal sample (no mismatch), on the circuit of
commit 36321b0 (the circuit as it stands): the extracted column in every bench that holds it, and schematic
converters, reference and ctrl. The ss and
ff columns are the same six benches at the sign-off corners, from ``signoff sim signoff/finmac.toml write nbl
comparator buffer mac --corner ss,ff --samples 0`` and ``signoff sim signoff/finmac.toml wake --corner ss,ff
--samples 0``. Where a bench prints a figure twice (one per written polarity, the two passes of MAC 0 to 7, or the
wake bench's two releases), the worse one is given. At c and e the wake run outlasted signoff's time-out on a
machine that a dozen simulations shared, so those two figures come from the deck that signoff wrote for the run,
run by ngspice directly (23 CPU-minutes each) and read by the bench's own settling measurement with the bench's
arguments.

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
     - 0.429
     - 0.355
     - 0.216
     - 0.515
     - 0.171
     - 0.407
     - 0.255
   * - write: wwl_ns
     - 2 ns in the write row
     - 1.97
     - 1.09
     - 0.82
     - 1.73
     - 1.08
     - 2.06
     - 0.87
   * - nbl: undershoot_mv (least negative)
     - -250 to -100
     - -135.4
     - -116.2
     - -152.8
     - -117.5
     - -176.9
     - -134.7
     - -151.1
   * - nbl: undershoot_mv (most negative)
     - -250 to -100
     - -140.1
     - -123.3
     - -154.6
     - -122.0
     - -177.5
     - -139.0
     - -153.9
   * - nbl: ngnd_to_bst_ps
     - 150 to 200 planned
     - 334
     - 174
     - 116
     - 300
     - 141
     - 342
     - 123
   * - comparator: decision_ns at 5 mV
     - 0.5 budget
     - 0.556
     - 0.446
     - 0.251
     - 0.569
     - 0.321
     - 0.565
     - 0.323
   * - comparator: kick_mv / memory_mv
     - 2 budget (kick)
     - -1.90 / -1.20
     - 0.38 / -1.21
     - 1.58 / -3.19
     - -1.82 / -0.60
     - 1.21 / -6.86
     - -1.13 / -1.07
     - 1.06 / -4.68
   * - comparator: offset_mv (nominal)
     - sigma 5 budget
     - 0.05
     - 1.05
     - 1.05
     - 0.05
     - 1.05
     - 0.05
     - 1.05
   * - comparator: tail_mv at the lowest tap
     - 100 (tail headroom)
     - 333
     - 401
     - 429
     - 252
     - 517
     - 258
     - 512
   * - comparator: input capacitance, fF
     - about 10 fF of variation wanted
     - 57.8 to 75.5
     - 69.8 to 80.0
     - 61.4 to 81.0
     - 54.6 to 76.3
     - 72.8 to 115.3
     - 54.4 to 76.2
     - 72.1 to 104.7
   * - buffer: phase_margin_deg
     - 45 (60 planned)
     - 70.5
     - 65.0
     - 68.9
     - 68.9
     - 69.5
     - 74.4
     - 64.2
   * - buffer: unity-gain frequency, MHz
     -
     - 9.1
     - 13.8
     - 28.5
     - 19.2
     - 13.1
     - 14.3
     - 17.4
   * - buffer: dc_gain_db / tail_v
     - tail 0.1 (headroom)
     - 50.3 / 0.355
     - 49.2 / 0.413
     - 55.9 / 0.449
     - 54.5 / 0.269
     - 51.0 / 0.531
     - 54.9 / 0.274
     - 50.7 / 0.523
   * - mac: min_spacing_mv
     - 50
     - 62.99
     - 61.28
     - 82.09
     - 65.28
     - 67.18
     - 64.18
     - 68.26
   * - mac: cycle_ns
     - 20
     - 12.246
     - 11.436
     - 10.905
     - 12.217
     - 11.000
     - 12.207
     - 11.006
   * - mac: code errors, MAC 0 to 7 twice
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - mac: min_margin_mv (level to nearest tap, before trim)
     -
     - 25.87
     - 15.52
     - 35.54
     - 24.95
     - 15.38
     - 23.75
     - 14.73
   * - mac: replica_error_mv
     - a quarter step
     - -1.81
     - -15.41
     - -4.45
     - -0.67
     - -21.25
     - 0.61
     - -21.93
   * - mac: kick_input_mv / pedestal_mv
     - 2 budget
     - -10.6 / 11.0
     - -10.2 / 7.0
     - -6.8 / 7.3
     - -11.0 / 12.2
     - -8.6 / 7.9
     - -9.9 / 13.4
     - -10.1 / 7.1
   * - mac: last step over first step
     - 0.9 budget
     - 0.93
     - 1.01
     - 0.99
     - 0.86
     - 1.09
     - 0.86
     - 1.09
   * - mac: level 7, V
     -
     - 0.606
     - 0.631
     - 0.701
     - 0.550
     - 0.791
     - 0.563
     - 0.785
   * - wake: settle_ns
     - 200
     - 155.8
     - 125.3
     - 129.9
     - 148.0
     - 143.5
     - 159.7
     - 128.4
   * - wake: data_errors / lowest_one_vdd
     - 0 / 0.8
     - 0 / 0.893
     - 0 / 0.874
     - 0 / 0.880
     - 0 / 0.892
     - 0 / 0.888
     - 0 / 0.910
     - 0 / 0.872

Findings
--------

No block stops working at a crossing, and every row that the six benches judge holds at all five: no write
failure or upset, undershoot between -116.2 and -177.5 mV, smallest step 61.28 mV or more, cycle 12.246 ns or less,
phase margin 65.0 degrees or more, no code error in the mac slice, the ladder within 10 mV of its level 155.8 ns
or less after the release, and no retained bit lost.

The wake-up starts from VBOT at VDD at every crossing, since the buffer holds it there in power-down and takes it
to its working level in the first nanoseconds of the wake-up. The ladder settles in 155.8 ns at a, against 159.7 ns
at ss, so slow transistors set the wake-up whatever the temperature.

The misses below are against budgets of the plan, not against rows. Each is already seen at ss or ff and stands
in signoff/pending.

Replica error at fast and hot (b and e)
  VBOT sits 15.4 mV (b) and 21.3 mV (e) below the untrimmed level 7, as at ff (21.9 mV), so the smallest margin of
  a level to a tap before trim is about 15 mV there, against 24 mV or more at a, c and d. The trim search takes
  it up. It stands under the replica offset in signoff/pending.

Comparator speed and memory (a, d and e)
  The latch decides in 0.556 ns (a) and 0.569 ns (d) against the 0.5 ns budget, as at ss (0.565 ns), so the slow
  transistors set it whatever the temperature or passives. At e the cycle-to-cycle memory is 6.9 mV, since the
  38 kOhm loads with wcs passives settle more slowly after a low cycle. Both stand under the comparator budgets.

Bow at the bottom of the range (d)
  With low passives the slow slice swings further, so level 7 falls to 0.550 V and the last step is 0.86 of the
  first, as at ss (budget 0.9). The cause is read as the mux's time constant rising at the bottom of its range at
  ss, which stands under the mux's bottom of range.

Wordline width and NGND to BST
  ctrl's write pulse follows the passives and the supply. It reaches 2 ns only at ss with wcs passives (2.06 ns)
  and comes out at 1.73 ns at d and 1.97 ns at a, where the cell flips within 0.52 ns. BST follows NGND by 334 ps
  (a) and 300 ps (d), as at ss (342 ps), against the planned 150 to 200 ps.

Converter-input kick and input capacitance
  The mac slice's kick at the decision instant is -6.8 to -11.0 mV against the 2 mV budget, in line with ss and ff,
  and the preamps' input capacitance varies by 18 to 43 fF over the input range, most at e. Both are already
  listed, and neither is an effect of the crossings.

Run cost
--------

With one ngspice thread per run and about a dozen simulations sharing eight cores, the mac bench took 19 to 21
minutes of wall time at each crossing and the wake bench 26 to 30, while write, nbl, comparator and buffer together
took about 2.5 minutes.
