Retention current
=================

In power-down the array keeps VDD, and every block around it is either gated or left with no channel under a gate at
VDD. The specification's limit is 1.5 uA at ff, 1.32 V, 85 C, and the figure holds with CLK stopped low. A clock left
running in power-down draws far more than the limit at ff, most of it in ctrl and the sequencer. At that corner the
kit's thin-oxide NMOS leaks through its gate wherever a channel sits under a gate at VDD, and off-current rises with
channel length up to about 0.5 um, so the usual long-device remedies do not apply.

How the current is measured
---------------------------

The retention bench (benches/retention.sp, run by finmac/retention.py) resets the macro with PD low, raises PD 3 ns
before the fourth CLK rise and gives exactly three more rises, so EN falls at the second and ctrl registers it at the
third, then stops CLK low. Each block group has its own supply pin on the macro, and the sequencer its own source.
The run goes to 1.5 us, and the currents are averaged over the last 0.5 us. It runs twice, with every cell at one
and with a checkerboard, and idd_ua is the worse total.

Group table
-----------

Currents in uA at ff, 1.32 V, 85 C. "Before" is the circuit of the previous release (read stacks to VSS, no
headers), run once outside CI in this bench with its supplies split the same way; "after" is the current circuit
with the extracted column, from the clean-clone CI run of commit e563bf7 (``bash .ci/run``, reltol 1e-3).

==============================================  =============  =============  ============  ============
Group                                           before, ones   before, check  after, ones   after, check
==============================================  =============  =============  ============  ============
cells (VDDC)                                    1.934          1.107          0.279         0.279
column drivers, precharge, footers (VDDP)       0.442          0.431          0.425         0.428
wordline drivers, mux decode and ctrl (VDD)     0.628          0.628          0.296         0.296
muxes and converter-input precharge (VDDM)      0.112          0.111          0.014         0.014
converters and trimdacs (VDDQ)                  0.636          0.636          0.040         0.040
reference: replica, buffer, ladder (VDDR)       0.379          0.379          0.239         0.239
sequencer                                       0.200          0.200          0.200         0.200
total                                           4.332          3.493          1.493         1.495
==============================================  =============  =============  ============  ============

Where the current went
----------------------

Cells: a read device holding a one had its channel at ground under a gate at VDD. Each column's read stacks now
return to their own RVSS rail, which a small PMOS pulls to VDD in power-down, so a one draws about 1.1 nA like a
zero.

Column drivers and footers: each column's footer is two 12 um minimum-length NMOS in series (about 6 nA off) and
its write driver about 13 nA, most of it in minimum-length logic. The ground switch of the NBL driver is now turned
off in power-down (NGND low), which removed about 3.5 nA a column.

Wordline drivers and ctrl: the sixteen wordline drivers, their copies and the mux decode sit on VWL, behind a
120 um by 1 um PMOS header in ctrl that OFF opens. RWL, WWL and the selects are clamped from OFF. What is left is
ctrl's own logic (its phase buffers' output devices), the header's leakage and the timing bitline's copy of the
column path.

Converters: each flash sits under a 40 um by 0.5 um header, with QA and QB clamped low. The preamps' inputs stay on
the taps and the precharged converter inputs, where their gates now leak into unpowered channels, which shows in the
reference and mux groups rather than here.

Reference: the replica's copy of the column path. The preamp tails in it (and in every preamp) are stacked with a
short switch, so a long tail with VDD across it no longer leaks about 10 nA. The switch takes ON, the complement of
OFF on the always-on supply, since on the flash's own gated supply it stayed partly on and cost about 10 nA more.

Attempts recorded in doc/failures.rst give the figure after each step.
