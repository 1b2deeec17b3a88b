* wake: power-down release with CH discharged, PD raised during a write, RST_N pulsed with PD low

.include ../ip/ctrl.sp
.include ../ip/wldrv.sp
.include ../ip/bitcell.sp
.include ../ip/nbl.sp
.include ../ip/precharge.sp
.include ../ip/column.sp
.include ../ip/mux.sp
.include ../ip/trimdac.sp
.include ../ip/preamp.sp
.include ../ip/comparator.sp
.include ../ip/encoder.sp
.include $ROOT/ip/flash.sp
.include ../ip/rblload.sp
.include ../ip/replica.sp
.include ../ip/buffer.sp
.include ../ip/ladder.sp
.include $ROOT/benches/host.sp
.include $ROOT/benches/slice.sp
.include $ROOT/build/rtl/seq_cells.sp
.include $ROOT/build/kit/sg13g2_stdcell.spice

VDD VDD 0 {vdd}

* Trapezoidal integration: with the sequencer co-simulated it moved the settling times at tt, ss and ff by 2.3 ns
* or less against Gear's, in half of the time; with the synthesised sequencer it ran at the five corners in CI.
.option method=trap

* host: clock rising at 5 ns + 20 ns n, reset at power-up with PD high
VCLK clk_host 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XDCLK clk_host CLK VDD 0 hostdrv
* PD falls 0.5 ns after the rise of cycle 1, after a power-down since power-up, so the synchroniser takes it
* almost a clock later, the slowest phase. It rises 1.8 ns into the write of cycle 15 and falls 1.1 ns after
* the rise of cycle 17, so the macro is powered down (OFF high) for a single clock and the read grounds come
* back from part-way up.
VPD pd_host 0 pwl(0 {vdd} 25.5n {vdd} 25.55n 0 306.8n 0 306.85n {vdd} 346.1n {vdd} 346.15n 0)
XDPD pd_host PD VDD 0 hostdrv
* reset at power-up, and again at 430 ns with PD low
VRSTN rstn_host 0 pwl(0 0 12n 0 12.05n {vdd} 430n {vdd} 430.05n 0 432n 0 432.05n {vdd})
XDRSTN rstn_host RST_N VDD 0 hostdrv

* write cycle 15: row 3 of the column to 0
VWE we_host 0 pwl(0 0 302n 0 302.05n {vdd} 322n {vdd} 322.05n 0)
XDWE we_host WE VDD 0 hostdrv
VWROW3 wrow3_host 0 pwl(0 0 302n 0 302.05n {vdd} 322n {vdd} 322.05n 0)
XDWROW3 wrow3_host WROW3 VDD 0 hostdrv
VWD wd_host 0 pwl(0 {vdd} 302n {vdd} 302.05n 0 322n 0 322.05n {vdd})
XDWD wd_host WDATA0 VDD 0 hostdrv
XDWROWX 0 WROWX VDD 0 hostdrv
* the sixteen row inputs, all idle, on one driver
XDACT 0 ACT0 VDD 0 hostdrv
RACT1 ACT0 ACT1 10
RACT2 ACT0 ACT2 10
RACT3 ACT0 ACT3 10
RACT4 ACT0 ACT4 10
RACT5 ACT0 ACT5 10
RACT6 ACT0 ACT6 10
RACT7 ACT0 ACT7 10
RACT8 ACT0 ACT8 10
RACT9 ACT0 ACT9 10
RACT10 ACT0 ACT10 10
RACT11 ACT0 ACT11 10
RACT12 ACT0 ACT12 10
RACT13 ACT0 ACT13 10
RACT14 ACT0 ACT14 10
RACT15 ACT0 ACT15 10
XDTRIM0 0 TRIM0 VDD 0 hostdrv
XDTRIM1 0 TRIM1 VDD 0 hostdrv
XDTRIM2 VDD TRIM2 VDD 0 hostdrv

* a sparse column beside the dense one: a single one, in row 12
XDWS 0 WDS VDD 0 hostdrv
XSPARSE WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WDS WEN NGND BST PREB FOOT RBLS RVSSS VDD VDD 0 column
.ic v(xsparse.xcell0.q)=0 v(xsparse.xcell0.qb)={vdd} v(xsparse.xcell1.q)=0 v(xsparse.xcell1.qb)={vdd}
.ic v(xsparse.xcell2.q)=0 v(xsparse.xcell2.qb)={vdd} v(xsparse.xcell3.q)=0 v(xsparse.xcell3.qb)={vdd}
.ic v(xsparse.xcell4.q)=0 v(xsparse.xcell4.qb)={vdd} v(xsparse.xcell5.q)=0 v(xsparse.xcell5.qb)={vdd}
.ic v(xsparse.xcell6.q)=0 v(xsparse.xcell6.qb)={vdd} v(xsparse.xcell7.q)=0 v(xsparse.xcell7.qb)={vdd}
.ic v(xsparse.xcell8.q)=0 v(xsparse.xcell8.qb)={vdd} v(xsparse.xcell9.q)=0 v(xsparse.xcell9.qb)={vdd}
.ic v(xsparse.xcell10.q)=0 v(xsparse.xcell10.qb)={vdd} v(xsparse.xcell11.q)=0 v(xsparse.xcell11.qb)={vdd}
.ic v(xsparse.xcell12.q)={vdd} v(xsparse.xcell12.qb)=0 v(xsparse.xcell13.q)=0 v(xsparse.xcell13.qb)={vdd}
.ic v(xsparse.xcell14.q)=0 v(xsparse.xcell14.qb)={vdd} v(xsparse.xcell15.q)=0 v(xsparse.xcell15.qb)={vdd}

* sequencer as synthesised onto sg13g2_stdcell, driving EN and READY itself, as in the whole bench
* (in d_cosim, Icarus stopped an sf run with "time reversal" when the simulator stepped back)
XSEQ CLK RST_N PD EN READY VDD 0 seq
XLREADY READY VDD 0 hostload

* a long power-down has drained the hold capacitor
.ic v(vh)=0
* The gated supplies start full, since with their headers off they have no operating point of their own.
.ic v(vwl)={vdd} v(xflasha.vddf)={vdd}

.save v(vdd) v(vbot) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(ready) v(pd) v(rst_n)
.save v(xsparse.xcell12.q)
.save v(xcol.xcell0.q)
.save v(xcol.xcell1.q)
.save v(xcol.xcell2.q)
.save v(xcol.xcell3.q)
.save v(xcol.xcell4.q)
.save v(xcol.xcell5.q)
.save v(xcol.xcell6.q)
.save v(xcol.xcell7.q)
.save v(xcol.xcell8.q)
.save v(xcol.xcell9.q)
.save v(xcol.xcell10.q)
.save v(xcol.xcell11.q)
.save v(xcol.xcell12.q)
.save v(xcol.xcell13.q)
.save v(xcol.xcell14.q)
.save v(xcol.xcell15.q)

.control
set num_threads=1
tran 200p 704n
meas tran supply find v(vdd) at=1n
let half = supply / 2
wrdata wake_pins.txt v(pd) v(rst_n) v(ready) v(vbot) v(tap6)
wrdata wake.txt v(vbot) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(xcol.xcell0.q) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell3.q) v(xcol.xcell4.q) v(xcol.xcell5.q) v(xcol.xcell6.q) v(xcol.xcell7.q) v(xcol.xcell8.q) v(xcol.xcell9.q) v(xcol.xcell10.q) v(xcol.xcell11.q) v(xcol.xcell12.q) v(xcol.xcell13.q) v(xcol.xcell14.q) v(xcol.xcell15.q)
let last = 703e-9
meas tran ready_end find v(ready) at=$&last

* READY after each release, to read against the ladder's settling
meas tran ready_first when v(ready)=$&half rise=1 from=25.5n
meas tran ready_second when v(ready)=$&half rise=1 from=432n
let ready_ns = (ready_first - 25.5n) * 1e9
let ready_reset_ns = (ready_second - 432n) * 1e9
echo "ready_ns = $&ready_ns"
echo "ready_reset_ns = $&ready_reset_ns"

* lowest stored one over the run, dense column (row 3 until its write) and sparse column
meas tran low_sparse min v(xsparse.xcell12.q) from=20n to=$&last
meas tran low_row3 min v(xcol.xcell3.q) from=20n to=300n
let lowest = low_sparse
if low_row3 lt lowest
  let lowest = low_row3
end
meas tran low_0 min v(xcol.xcell0.q) from=20n to=$&last
if low_0 lt lowest
  let lowest = low_0
end
meas tran low_1 min v(xcol.xcell1.q) from=20n to=$&last
if low_1 lt lowest
  let lowest = low_1
end
meas tran low_2 min v(xcol.xcell2.q) from=20n to=$&last
if low_2 lt lowest
  let lowest = low_2
end
meas tran low_4 min v(xcol.xcell4.q) from=20n to=$&last
if low_4 lt lowest
  let lowest = low_4
end
meas tran low_5 min v(xcol.xcell5.q) from=20n to=$&last
if low_5 lt lowest
  let lowest = low_5
end
meas tran low_6 min v(xcol.xcell6.q) from=20n to=$&last
if low_6 lt lowest
  let lowest = low_6
end
meas tran low_7 min v(xcol.xcell7.q) from=20n to=$&last
if low_7 lt lowest
  let lowest = low_7
end
meas tran low_8 min v(xcol.xcell8.q) from=20n to=$&last
if low_8 lt lowest
  let lowest = low_8
end
meas tran low_9 min v(xcol.xcell9.q) from=20n to=$&last
if low_9 lt lowest
  let lowest = low_9
end
meas tran low_10 min v(xcol.xcell10.q) from=20n to=$&last
if low_10 lt lowest
  let lowest = low_10
end
meas tran low_11 min v(xcol.xcell11.q) from=20n to=$&last
if low_11 lt lowest
  let lowest = low_11
end
meas tran low_12 min v(xcol.xcell12.q) from=20n to=$&last
if low_12 lt lowest
  let lowest = low_12
end
meas tran low_13 min v(xcol.xcell13.q) from=20n to=$&last
if low_13 lt lowest
  let lowest = low_13
end
meas tran low_14 min v(xcol.xcell14.q) from=20n to=$&last
if low_14 lt lowest
  let lowest = low_14
end
meas tran low_15 min v(xcol.xcell15.q) from=20n to=$&last
if low_15 lt lowest
  let lowest = low_15
end
let lowest_one_vdd = lowest / supply
echo "lowest_one_v = $&lowest"
echo "lowest_one_vdd = $&lowest_one_vdd"
.endc
.end
