Write sweep
===========

In a write cycle ctrl raises WWL on the selected row, and the column's nbl driver pulls the low write bitline down
to NEG, which the ground switch holds at 0 V. About 1 ns after WWL rises (0.98 ns at ss) NGND falls and opens the
switch, and BST falls 0.35 ns later at ss, so the boost capacitor takes NEG and the low bitline about 160 mV below
ground for the rest of the pulse. The negative bitline is there to help a cell that has not flipped by the time
NGND falls.

The table gives the flip time of the written cell and the write failures against supply at ss and -40 C, with the
boost and with it disabled. Flip time is counted from WWL rising (half supply) until the cell's Q crosses half
supply, for the slower of the two written cells (one written to 1, one to 0). With the boost disabled, the
testbench holds the columns' BST high from its own host driver (deck parameter ``boost=0``), so the capacitor
never couples. NGND still falls, and NEG then floats near 0 V (the low bitline reached -10 mV at 1.08 V, against
-160 mV with the boost). The product circuits are the same in both cases.

Results
-------

Schematic, ss, -40 C, wordline from ctrl, the nominal sample and 20 mismatch samples at each point, made by
``python3 tools/write_sweep.py --schematic`` (``make writesweep``), which runs
``signoff sim signoff/finmac.toml write --corner ss --at vdd=V --at temp=-40 --at boost=B --samples N``
with N of 0 and 20.

=======  =====  ========  =========  ========  ===========================  ===============  =================
VDD (V)  Boost  WWL (ns)  Flip (ns)  Failures  Flip in samples (ns)         Failing samples  Upsets in samples
=======  =====  ========  =========  ========  ===========================  ===============  =================
1.00     on     2.57      0.254      0         0.207 to 0.312 (mean 0.256)  0 of 20          0
1.00     off    2.57      0.254      0         0.207 to 0.313 (mean 0.255)  0 of 20          0
1.08     on     2.05      0.210      0         0.169 to 0.253 (mean 0.204)  0 of 20          0
1.08     off    2.05      0.210      0         0.173 to 0.262 (mean 0.202)  0 of 20          0
1.20     on     1.60      0.177      0         0.124 to 0.185 (mean 0.156)  0 of 20          0
1.20     off    1.60      0.177      0         0.125 to 0.183 (mean 0.157)  0 of 20          0
1.32     on     1.34      0.127      0         0.101 to 0.156 (mean 0.123)  0 of 20          0
1.32     off    1.34      0.127      0         0.100 to 0.152 (mean 0.121)  0 of 20          0
=======  =====  ========  =========  ========  ===========================  ===============  =================

WWL and Flip are the nominal sample's. The wordline comes from ctrl and shortens as the supply rises.

What the assist buys
--------------------

Nothing, at these supplies. The cell flips 0.10 to 0.31 ns after WWL rises, well before NGND opens the ground
switch, so the boost arrives at a cell that has already flipped, and the nominal figures are the same with it and
without it. The sample figures differ a little only because the host driver added for ``boost=0`` shifts the
mismatch draws, so the two sets are different samples and not the same samples twice. None of the 160 samples came
near a cell that is still unflipped about 1 ns into the pulse, and the write margin in the datasheet shows that the
boost does not rescue such a cell either.

Below the supply range the picture holds as far as the testbench reaches. At 0.9 V the nominal cell flips in
0.40 ns, with a 3.8 ns wordline, with the boost and without it. At 0.8 V ctrl's wordline does not end within the
10.5 ns run, so the testbench gives no figure there.

The plot below is made from the same run by ``python3 -m tools.plot_write_sweep`` (mean flip time, with bars from
the fastest to the slowest sample). The sweep is 168 runs of about 11 s, which took 31 minutes on one core.

.. image:: write_sweep.png
