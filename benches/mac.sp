* mac: MAC 0 to 7, a cycle with all sixteen rows active, MAC 0 to 7 again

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

VDD VDD 0 {vdd}

* Trapezoidal integration: against Gear at tt every level moved by 0.8 mV or less and the run took three quarters
* of the time.
.option method=trap

* host: 50 MHz clock rising at 5 ns + 20 ns n, enabled from the start, no writes, TRIM at 100b
* The trim bits are parameters, so a run can sweep the code (--at trim2=0).
.param trim0=0 trim1=0 trim2=1
VCLK clk_host 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XDCLK clk_host CLK VDD 0 hostdrv
VEN en_host 0 {vdd}
XDEN en_host EN VDD 0 hostdrv
VWE we_host 0 0
XDWE we_host WE VDD 0 hostdrv
VWD wd_host 0 {vdd}
XDWD wd_host WDATA0 VDD 0 hostdrv
VWROW3 wrow3_host 0 0
XDWROW3 wrow3_host WROW3 VDD 0 hostdrv
VWROWX wrowx_host 0 0
XDWROWX wrowx_host WROWX VDD 0 hostdrv
VTRIM0 trim0_host 0 {trim0*vdd}
VTRIM1 trim1_host 0 {trim1*vdd}
VTRIM2 trim2_host 0 {trim2*vdd}
XDTRIM0 trim0_host TRIM0 VDD 0 hostdrv
XDTRIM1 trim1_host TRIM1 VDD 0 hostdrv
XDTRIM2 trim2_host TRIM2 VDD 0 hostdrv

* rows: cycles 8 to 15 give MAC 0 to 7, cycle 16 all rows, cycles 17 to 24 MAC 0 to 7
VACT0 act0_host 0 pwl(0 0 182n 0 182.05n {vdd} 342n {vdd} 342.05n 0 362n 0 362.05n {vdd} 502n {vdd} 502.05n 0)
XDACT0 act0_host ACT0 VDD 0 hostdrv
VACT1 act1_host 0 pwl(0 0 202n 0 202.05n {vdd} 342n {vdd} 342.05n 0 382n 0 382.05n {vdd} 502n {vdd} 502.05n 0)
XDACT1 act1_host ACT1 VDD 0 hostdrv
VACT2 act2_host 0 pwl(0 0 222n 0 222.05n {vdd} 342n {vdd} 342.05n 0 402n 0 402.05n {vdd} 502n {vdd} 502.05n 0)
XDACT2 act2_host ACT2 VDD 0 hostdrv
VACT3 act3_host 0 pwl(0 0 242n 0 242.05n {vdd} 342n {vdd} 342.05n 0 422n 0 422.05n {vdd} 502n {vdd} 502.05n 0)
XDACT3 act3_host ACT3 VDD 0 hostdrv
VACT4 act4_host 0 pwl(0 0 262n 0 262.05n {vdd} 342n {vdd} 342.05n 0 442n 0 442.05n {vdd} 502n {vdd} 502.05n 0)
XDACT4 act4_host ACT4 VDD 0 hostdrv
VACT5 act5_host 0 pwl(0 0 282n 0 282.05n {vdd} 342n {vdd} 342.05n 0 462n 0 462.05n {vdd} 502n {vdd} 502.05n 0)
XDACT5 act5_host ACT5 VDD 0 hostdrv
VACT6 act6_host 0 pwl(0 0 302n 0 302.05n {vdd} 342n {vdd} 342.05n 0 482n 0 482.05n {vdd} 502n {vdd} 502.05n 0)
XDACT6 act6_host ACT6 VDD 0 hostdrv
VACT7 act7_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT7 act7_host ACT7 VDD 0 hostdrv
VACT8 act8_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT8 act8_host ACT8 VDD 0 hostdrv
VACT9 act9_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT9 act9_host ACT9 VDD 0 hostdrv
VACT10 act10_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT10 act10_host ACT10 VDD 0 hostdrv
VACT11 act11_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT11 act11_host ACT11 VDD 0 hostdrv
VACT12 act12_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT12 act12_host ACT12 VDD 0 hostdrv
VACT13 act13_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT13 act13_host ACT13 VDD 0 hostdrv
VACT14 act14_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT14 act14_host ACT14 VDD 0 hostdrv
VACT15 act15_host 0 pwl(0 0 322n 0 322.05n {vdd} 342n {vdd} 342.05n 0)
XDACT15 act15_host ACT15 VDD 0 hostdrv

.save v(vdd) v(clk) v(stb) v(win) v(va) v(rvss0) v(qa0) v(qa1) v(qa2) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(vbot)

.control
set num_threads=1
* A 200 ps TSTEP lets the simulator take long steps between edges. In a tt probe of the slice the levels
* moved less than 0.1 mV against 50 ps, in two thirds of the time points.
tran 200p 505n
meas tran supply find v(vdd) at=1n
let half = supply / 2
wrdata mac.txt v(clk) v(stb) v(va) v(qa0) v(qa1) v(qa2)
wrdata taps.txt v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(vbot)

* precharge release pedestal, MAC 0 of the first pass, just before its window opens
meas tran twindow when v(win)=$&half rise=1 from=165n
let tpedestal = twindow - 0.05n
meas tran in_pedestal find v(va) at=$&tpedestal
let pedestal_mv = 1000 * (in_pedestal - supply)
echo "pedestal_mv = $&pedestal_mv"

* kick at the strobe of MAC 3, first pass
* The input is read 0.25 ns after the STB rise, where the latches decide, against 0.1 ns before it.
meas tran tstrobe when v(stb)=$&half rise=1 from=225n
let tbefore = tstrobe - 0.1n
let tdecide = tstrobe + 0.25n
meas tran in_before find v(va) at=$&tbefore
meas tran in_decide find v(va) at=$&tdecide
meas tran tap_before find v(tap3) at=$&tbefore
meas tran tap_decide find v(tap3) at=$&tdecide
let kick_input_mv = 1000 * (in_decide - in_before)
let kick_tap_mv = 1000 * (tap_decide - tap_before)
echo "kick_input_mv = $&kick_input_mv"
echo "kick_tap_mv = $&kick_tap_mv"

* read-ground rise of the column at MAC 7, first pass
meas tran footer max v(rvss0) from=305n to=315n
let footer_mv = 1000 * footer
echo "footer_mv = $&footer_mv"
.endc
.end
