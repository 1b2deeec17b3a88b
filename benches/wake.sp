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
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD VDD 0 {vdd}

* Trapezoidal integration: with the sequencer co-simulated it moved the settling times at tt, ss and ff by 2.3 ns
* or less against Gear's, in half of the time; with the synthesised sequencer it ran at the five corners in CI.
.option method=trap

* host: clock rising at 5 ns + 20 ns n, reset at power-up with PD high
VCLK clk_host 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XDCLK clk_host CLK VDD 0 hostdrv
* PD falls 1.1 ns after the rise of cycle 2, rises 1.8 ns into the write of cycle 16, falls 1.1 ns after the rise of cycle 21
VPD pd_host 0 pwl(0 {vdd} 46.1n {vdd} 46.15n 0 326.8n 0 326.85n {vdd} 426.1n {vdd} 426.15n 0)
XDPD pd_host PD VDD 0 hostdrv
* reset at power-up, and again at 450 ns with PD low
VRSTN rstn_host 0 pwl(0 0 12n 0 12.05n {vdd} 450n {vdd} 450.05n 0 452n 0 452.05n {vdd})
XDRSTN rstn_host RST_N VDD 0 hostdrv

* write cycle 16: row 3 of the column to 0
VWE we_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDWE we_host WE VDD 0 hostdrv
VWROW3 wrow3_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDWROW3 wrow3_host WROW3 VDD 0 hostdrv
VWD wd_host 0 pwl(0 {vdd} 322n {vdd} 322.05n 0 342n 0 342.05n {vdd})
XDWD wd_host WDATA0 VDD 0 hostdrv
XDWROWX 0 WROWX VDD 0 hostdrv
XDACT0 0 ACT0 VDD 0 hostdrv
XDACT1 0 ACT1 VDD 0 hostdrv
XDACT2 0 ACT2 VDD 0 hostdrv
XDACT3 0 ACT3 VDD 0 hostdrv
XDACT4 0 ACT4 VDD 0 hostdrv
XDACT5 0 ACT5 VDD 0 hostdrv
XDACT6 0 ACT6 VDD 0 hostdrv
XDACT7 0 ACT7 VDD 0 hostdrv
XDACT8 0 ACT8 VDD 0 hostdrv
XDACT9 0 ACT9 VDD 0 hostdrv
XDACT10 0 ACT10 VDD 0 hostdrv
XDACT11 0 ACT11 VDD 0 hostdrv
XDACT12 0 ACT12 VDD 0 hostdrv
XDACT13 0 ACT13 VDD 0 hostdrv
XDACT14 0 ACT14 VDD 0 hostdrv
XDACT15 0 ACT15 VDD 0 hostdrv
XDTRIM0 0 TRIM0 VDD 0 hostdrv
XDTRIM1 0 TRIM1 VDD 0 hostdrv
XDTRIM2 VDD TRIM2 VDD 0 hostdrv

* sequencer as synthesised onto sg13g2_stdcell, driving EN and READY itself, as in the whole bench
* (in d_cosim, Icarus stopped an sf run with "time reversal" when the simulator stepped back)
XSEQ CLK RST_N PD EN READY VDD 0 seq
XLREADY READY VDD 0 hostload

* a long power-down has drained the hold capacitor
.ic v(vh)=0

.save v(vdd) v(vbot) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(ready) v(pd) v(rst_n) v(wwl3)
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
tran 200p 732n
meas tran supply find v(vdd) at=1n
let half = supply / 2
wrdata wake_pins.txt v(pd) v(rst_n) v(ready) v(vbot) v(tap6)
wrdata wake.txt v(vbot) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(xcol.xcell0.q) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell3.q) v(xcol.xcell4.q) v(xcol.xcell5.q) v(xcol.xcell6.q) v(xcol.xcell7.q) v(xcol.xcell8.q) v(xcol.xcell9.q) v(xcol.xcell10.q) v(xcol.xcell11.q) v(xcol.xcell12.q) v(xcol.xcell13.q) v(xcol.xcell14.q) v(xcol.xcell15.q)
meas tran ready_end find v(ready) at=730n

* READY after each release, to read against the ladder's settling
meas tran ready_first when v(ready)=$&half rise=1 from=46.1n
meas tran ready_second when v(ready)=$&half rise=1 from=452n
let ready_ns = (ready_first - 46.1n) * 1e9
let ready_reset_ns = (ready_second - 452n) * 1e9
echo "ready_ns = $&ready_ns"
echo "ready_reset_ns = $&ready_reset_ns"
.endc
.end
