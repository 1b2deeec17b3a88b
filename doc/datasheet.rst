FINMAC datasheet
================

FINMAC is a compute-in-memory macro for an always-on vision sensor on IHP SG13G2. It holds a 16 x 16 array of 8T
SRAM cells. In a MAC cycle every column sums the rows whose activation (ACT) is high and whose stored weight is 1
on its own read bitline (RBL), as a drop of about one row step per row. Two 3-bit flash converters read one column
of each half of the array (CSEL picks which) and give the MAC count, 0 to 7, once per 50 MHz clock. Writes use a
negative-bitline (NBL) assist. With PD high the macro keeps its data and draws only leakage, and READY tells the
host when the converters are valid again after PD falls.

Circuits are hand-written SPICE on sg13_lv MOS, rppd resistors and cap_cmim capacitors, for 1.08 V to 1.32 V and
-40 C to 85 C. The column (16 bitcells, the NBL write driver and the RBL precharge) is drawn; everything else is a
schematic.

How it works
------------

Each cycle starts with the precharge of every RBL, both converter inputs, the replica bitline and the timing
bitline to VDD. The read wordlines of the active rows then open for a window (WIN). A cell that holds a 1 sinks the
current of its read stack (an access device and a 3 um long read device), so a column with k such rows falls by
about k times ΔV, where ΔV = I_stack · T_WIN / C_RBL. WIN ends when a timing bitline, a copy of the column's load
discharged by twelve always-on read stacks, crosses the threshold of an inverter. A slow corner therefore lengthens
the window as it weakens the read current, and an extracted load moves both alike.

The seven thresholds come from one rppd ladder between VDD and VBOT. VBOT is the voltage of a replica bitline (seven
always-on read stacks with the column's load) sampled on a hold capacitor and buffered, so tap j sits near
VDD - j·ΔV at every corner. Each comparator is a static preamp ahead of a StrongARM latch, and a ones counter turns
the seven decisions into the code, so one bubble costs one count. A three-bit trimdac on each converter input
shifts every level by TRIM/8 of a step, which the host can use to cancel the offset left between the replica and
the columns.

The host's trim search (finmac/trim.py) converts MAC 0 to 7 at 100b. Where every code is right, it converts MAC 1, 3,
5 and 7 at 010b and MAC 0, 2, 4 and 6 at 110b, because a clean pass does not tell where the levels sit between their
taps, and where exactly one of those probes fails it keeps the code one step from 100b towards the other. Where the
first pass has errors, it halves its way towards the end of the range that corrects them. The search takes at most
16 conversions. With the whole bench's trim pattern (column c holds c ones in rows 0 to 6, and column 8 + c holds
c + 4 for c below 4 and 7 - c above), CSEL 0, 7, 1, 2, 3 converts every MAC value in five cycles, MAC 4, 5 and 6 on
converter B, since the one TRIM code serves both converters. The odd values then take two cycles (CSEL 1 and 3) and
the even ones two (CSEL 0 and 2), because converter B reads a value of the same parity as converter A.

In a write cycle the write wordline of the selected row opens for about 2 ns at ss. The column's NBL driver pulls
the low write bitline to a node NEG, which a ground switch holds at 0 V until ctrl's NGND phase falls. The BST
phase then falls 0.1 to 0.35 ns later and couples NEG, and with it the low bitline, about 150 mV below ground
through a cap_cmim, while two cross-coupled PMOS keepers hold the other bitline high.

Ports
-----

=========================  =====  =================================================================================
Port                       Dir    Function
=========================  =====  =================================================================================
VDD, VSS                   power  1.08 V to 1.32 V; the array stays on VDD in power-down (the macro's
                                  VDDC, VDDP, VDDM, VDDQ and VDDR pins are block groups of VDD, tied to it)
CLK                        in     50 MHz clock, one MAC or one write per cycle
RST_N                      in     asynchronous reset of the sequencer, active low
PD                         in     power-down with retention while high, taken at a CLK rise; CLK runs for
                                  three rises after PD rises before it may stop
READY                      out    high once the ladder has settled after PD falls (nine clocks after EN rises)
ACT[15:0]                  in     row activations; more than seven active rows give code 7 and leave the next
                                  cycle clean
CSEL[2:0]                  in     converter A reads column CSEL, converter B column 8 + CSEL
WE, WROW[15:0], WDATA[15:0]  in   write cycle: WROW one-hot, WDATA the row's 16 bits; no MAC in a write cycle
TRIM[2:0]                  in     common threshold trim, 100b is the centre
QA[2:0], QB[2:0]           out    MAC codes of converters A and B
=========================  =====  =================================================================================

Timing
------

Inputs are held from 1 ns before CLK rises until 1 ns after it falls. CLK must run for three rises after PD rises
before it may stop, and a write is accepted from the third CLK rise after PD falls.

=======================  ==================================  ====================================================
Event                    Time after CLK rises                Note
=======================  ==================================  ====================================================
precharge                0 to about 2 ns                     RBLs, converter inputs, replica and timing bitline
WIN                      from about 2.1 ns until the timing  selected read wordlines, replica stacks, trimdacs
                         bitline trips (about 4.5 ns)
sample                   about 1 ns after WIN                replica shares charge with its hold capacitor
STB                      CLK falls (10 ns)                   fourteen comparators decide
codes valid              11.2 ns at tt, 12.0 ns at ss        limit 20 ns
write wordline           from about 0.5 ns, 2.05 ns at ss    NGND falls about 1 ns after WWL rises at ss, BST
                                                             0.35 ns later
=======================  ==================================  ====================================================

Power-down and wake-up
----------------------

PD is synchronised to CLK, and EN follows it as a level once RST_N is high. EN falls at the second CLK rise after
PD rises and ctrl registers it at the third, so CLK must run for those three rises before it stops. The retention
current holds with CLK stopped low. A clock left running in power-down draws far more than the 1.5 uA limit at ff,
most of it in ctrl and the sequencer. With EN low,
ctrl holds the precharge on and every wordline and STB low, the buffer's bias and the ladder's top switch turn off,
the buffer holds VBOT at VDD, and the read gates of the timing bitline fall. A write under way when PD rises still
completes.

Once both EN and ctrl's registered EN are low, ctrl raises OFF. OFF opens the header over the wordline drivers and
the mux decode and the headers over both flash converters, clamps RWL, WWL, the mux selects and QA and QB low, and
turns the read-ground footers off, so each column's RVSS is pulled up to VDD. A read device that holds a one then has
no channel under its gate, which at ff, 85 C removes about 6.5 nA of gate current per cell (doc/retention.rst).

When PD falls, EN rises at the second CLK rise and OFF falls with it. The footers' gates rise through a 10 kOhm
resistor over about 20 ns, so RVSS falls slowly and the stored ones keep at least 0.87 VDD, and RVSS is at ground
before ctrl's first window a clock later. When ctrl registers EN, the buffer biases and for about 15 ns ties its
output device as a diode, so VBOT drops from VDD to near its working level within a few nanoseconds. The loop then
follows the hold capacitor, which converges from VDD over a few cycles, and READY rises nine clocks after EN. The
host must wait for READY before it trusts a code.

Results
-------

Each figure names its run and says where it comes from. "CI" is ``signoff run signoff/finmac.toml`` as .ci/run
calls it (per-corner values in build/signoff/finmac/spec/table.md); "sim" is one ``signoff sim`` run of the bench
at that corner. The column is the extracted layout in every bench that holds it, and the rest is schematic.

.. include:: datasheet_results.rst

Active power is taken with a MAC in every cycle. A write in every cycle draws more than 600 uW at tt.

Write margin
------------

The write margin is the highest offset above VSS on the source of the ground switch (XMGND in the nbl) at which
every mismatch sample still writes, with write failures and upsets both 0. The offset lifts NEG, and with it the
low write bitline, for as long as the switch is on, so it stands for a weaker pull-down or a stronger cell. The
margin is taken over 40 mismatch samples, while the write rows above bind the write itself at 200.

``make writemargin JOBS=3`` (tools/write_margin.py) measures it on a copy of the project in build/writemargin. In
the copy, XMGND's source moves from VSS to a global node, which a source added to the copy's write bench holds at
the offset, and the product's nbl is left as it is. The drawn column has no such node, so the sweep runs on the
schematic column. Every run reads NEG back before the clock, and the tool stops unless NEG sits at the offset.
For the boost on and off in turn, the tool bisects the nominal sample's edge, steps the 40 samples up by 25 mV from
just below it and then halves the last step down to 5 mV or less. Each point is one run of

.. code-block:: text

   signoff sim signoff/finmac.toml write --corner ss --schematic --at vdd=1.08 --at temp=-40 \
     --at boost=B --at negoffset=X --samples 40 -j 3

in the copy. The sweep is 416 runs. On the present write bench (the clock rise at 0.25 ns, the operating point
from the idle state) it gave the margins, failing samples and nominal edge of the table below, as on the earlier
bench, in 2,837 CPU-seconds (47 minutes) against 4,246.

Schematic column, ss, 1.08 V, -40 C, 40 mismatch samples:

=====  ===========  =============  =========================  ============
Boost  Margin (mV)  Fails at (mV)  Failing samples there      Nominal (mV)
=====  ===========  =============  =========================  ============
on     144          147            2 of 40 (samples 7, 24)    168
off    144          147            2 of 40 (samples 7, 24)    168
=====  ===========  =============  =========================  ============

Nominal is the highest offset at which the nominal sample writes (it fails at 172 mV).

The boost adds no margin. In all 416 runs a written cell either flipped within 1.0 ns of WWL rising, before NGND
opened the ground switch, or never flipped. Once the switch opens, NEG floats, and a cell that has not yet flipped
pulls it and the low bitline back up, so BST's step about 0.35 ns later cannot take the bitline below ground. The
slowest cell that wrote (sample 7 at 144 mV with the boost) flipped 1.00 ns after WWL rose. The boost can only
widen the margin once NGND opens earlier. Note that with the boost disabled the bench adds a host driver, which
shifts the mismatch draws a little, so the two sets are not exactly the same samples, although the same two
fail first.

The failing samples against the offset (left), and the flip time of the nominal sample and of the slowest of the
40 samples wherever every cell wrote (right), from the same run of ``make writemargin`` on the schematic column.

.. image:: write_margin.png

Limitations
-----------

At ff and 85 C the converter input depends on the other columns of its mux. Their bitlines pass beyond the rails
in the window (a column of zeros is lifted above VDD by the wordline's rise, a column of ones falls below ground at
its fall), and the unselected switches then conduct in weak inversion. In a probe of the slice with seven more
extracted columns on mux A (outside CI), level 7 moved by 20.9 mV between the seven holding ones and holding
zeros, about a quarter of a step; at tt and ss by 1.1 mV or less. The whole bench's 0 code errors hold for its
own pattern; other data at ff can move a level by that much towards a tap, and the whole macro has run other
data only at tt (make wholedense, outside CI).

The slice behind the mac, trim and wake benches drives each read wordline into one column, where a row of the
macro carries sixteen. In probes with the full row load, level 7 sat 12.5 mV (tt) and 15.2 mV (ss) higher, and
the replica about 13 mV below it. The whole bench holds the real rows and its codes are the macro's.

Plots
-----

The MAC transfer of the slice at the five corners: the levels at the strobe (dots) and the seven thresholds
(dashes), from the mac bench of the CI run of af3589e (extracted column, schematic converters), made by
``python3 -m tools.plot_transfer build/signoff/finmac/spec/mac``.

.. image:: transfer.png

The NBL write at tt: the write wordline, NGND, BST, the low write bitline (in mV) and the written cell, from the
nbl bench of the CI run of af3589e (extracted column), made by ``python3 -m tools.plot_waves``.

.. image:: nbl_write.png

The write flip time against supply with the boost and with it disabled, at ss and -40 C over 20 mismatch samples a
point (schematic column), from ``make writesweep``. The cell flips 0.10 to 0.31 ns after the wordline rises, well
before NGND opens the ground switch about 1 ns into the pulse, and none of the 160 samples failed. The write margin
above shows that the boost does not rescue a slower cell either. The table is in the write sweep document.

.. image:: write_sweep.png

The wake-up at tt from the PD release to READY, with VBOT and the lowest tap, from the wake bench of the CI run of af3589e
(the sequencer as sg13g2_stdcell transistors). The ladder is within 10 mV 170.4 ns after PD falls, and READY follows
219 ns (11 clocks) after the release, so a host that waits for READY never reads a settling ladder.

.. image:: wake.png

The drawn column, 10.80 um by 116.04 um, with the NBL driver, the precharge and the read-ground footer below the sixteen cells.

.. image:: column_layout.png
