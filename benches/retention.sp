retention: the macro enters power-down from the PD pin and its supply current is read by group
.include ../ip/array.sp
.include ../ip/flash.sp
.include ../ip/finmac.sp
.include ../ip/bitcell.sp
.include ../ip/nbl.sp
.include ../ip/precharge.sp
.include ../ip/column.sp
.include ../ip/wldrv.sp
.include ../ip/mux.sp
.include ../ip/trimdac.sp
.include ../ip/preamp.sp
.include ../ip/comparator.sp
.include ../ip/encoder.sp
.include ../ip/rblload.sp
.include ../ip/replica.sp
.include ../ip/buffer.sp
.include ../ip/ladder.sp
.include ../ip/ctrl.sp
.include $ROOT/benches/host.sp
.include $ROOT/build/rtl/seq_cells.sp
.include $ROOT/build/kit/sg13g2_stdcell.spice

* one source per block group, so the table says where the current goes
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VDDP VDDP 0 {vdd}
VDDM VDDM 0 {vdd}
VDDQ VDDQ 0 {vdd}
VDDR VDDR 0 {vdd}
VSEQ VDDSEQ 0 {vdd}
VHOST VDDHOST 0 {vdd}

* host: reset released with PD low, so EN rises at the second CLK rise and ctrl takes it at the third;
* PD rises 3 ns before the fourth rise, and the clock stops low after exactly three rises more
VCLK clk_host 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+ 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0 65n 0 65.05n {vdd} 75n {vdd} 75.05n 0 85n 0 85.05n {vdd} 95n {vdd} 95.05n 0
+ 105n 0 105.05n {vdd} 115n {vdd} 115.05n 0)
VRSTN rstn_host 0 pwl(0 0 2n 0 2.05n {vdd})
VPD pd_host 0 pwl(0 0 62n 0 62.05n {vdd})
XDCLK clk_host CLK VDDHOST 0 hostdrv
XDRSTN rstn_host RST_N VDDHOST 0 hostdrv
XDPD pd_host PD VDDHOST 0 hostdrv

* sequencer, its EN straight into ctrl
XSEQ CLK RST_N PD EN READY VDDSEQ 0 seq
XLREADY READY VDDHOST 0 hostload

* every other input held low
XDWE 0 WE VDDHOST 0 hostdrv
XDACT0 0 ACT0 VDDHOST 0 hostdrv
XDACT1 0 ACT1 VDDHOST 0 hostdrv
XDACT2 0 ACT2 VDDHOST 0 hostdrv
XDACT3 0 ACT3 VDDHOST 0 hostdrv
XDACT4 0 ACT4 VDDHOST 0 hostdrv
XDACT5 0 ACT5 VDDHOST 0 hostdrv
XDACT6 0 ACT6 VDDHOST 0 hostdrv
XDACT7 0 ACT7 VDDHOST 0 hostdrv
XDACT8 0 ACT8 VDDHOST 0 hostdrv
XDACT9 0 ACT9 VDDHOST 0 hostdrv
XDACT10 0 ACT10 VDDHOST 0 hostdrv
XDACT11 0 ACT11 VDDHOST 0 hostdrv
XDACT12 0 ACT12 VDDHOST 0 hostdrv
XDACT13 0 ACT13 VDDHOST 0 hostdrv
XDACT14 0 ACT14 VDDHOST 0 hostdrv
XDACT15 0 ACT15 VDDHOST 0 hostdrv
XDWROW0 0 WROW0 VDDHOST 0 hostdrv
XDWROW1 0 WROW1 VDDHOST 0 hostdrv
XDWROW2 0 WROW2 VDDHOST 0 hostdrv
XDWROW3 0 WROW3 VDDHOST 0 hostdrv
XDWROW4 0 WROW4 VDDHOST 0 hostdrv
XDWROW5 0 WROW5 VDDHOST 0 hostdrv
XDWROW6 0 WROW6 VDDHOST 0 hostdrv
XDWROW7 0 WROW7 VDDHOST 0 hostdrv
XDWROW8 0 WROW8 VDDHOST 0 hostdrv
XDWROW9 0 WROW9 VDDHOST 0 hostdrv
XDWROW10 0 WROW10 VDDHOST 0 hostdrv
XDWROW11 0 WROW11 VDDHOST 0 hostdrv
XDWROW12 0 WROW12 VDDHOST 0 hostdrv
XDWROW13 0 WROW13 VDDHOST 0 hostdrv
XDWROW14 0 WROW14 VDDHOST 0 hostdrv
XDWROW15 0 WROW15 VDDHOST 0 hostdrv
XDWDATA0 0 WDATA0 VDDHOST 0 hostdrv
XDWDATA1 0 WDATA1 VDDHOST 0 hostdrv
XDWDATA2 0 WDATA2 VDDHOST 0 hostdrv
XDWDATA3 0 WDATA3 VDDHOST 0 hostdrv
XDWDATA4 0 WDATA4 VDDHOST 0 hostdrv
XDWDATA5 0 WDATA5 VDDHOST 0 hostdrv
XDWDATA6 0 WDATA6 VDDHOST 0 hostdrv
XDWDATA7 0 WDATA7 VDDHOST 0 hostdrv
XDWDATA8 0 WDATA8 VDDHOST 0 hostdrv
XDWDATA9 0 WDATA9 VDDHOST 0 hostdrv
XDWDATA10 0 WDATA10 VDDHOST 0 hostdrv
XDWDATA11 0 WDATA11 VDDHOST 0 hostdrv
XDWDATA12 0 WDATA12 VDDHOST 0 hostdrv
XDWDATA13 0 WDATA13 VDDHOST 0 hostdrv
XDWDATA14 0 WDATA14 VDDHOST 0 hostdrv
XDWDATA15 0 WDATA15 VDDHOST 0 hostdrv
XDCSEL0 0 CSEL0 VDDHOST 0 hostdrv
XDCSEL1 0 CSEL1 VDDHOST 0 hostdrv
XDCSEL2 0 CSEL2 VDDHOST 0 hostdrv
XDTRIM0 0 TRIM0 VDDHOST 0 hostdrv
XDTRIM1 0 TRIM1 VDDHOST 0 hostdrv
XDTRIM2 0 TRIM2 VDDHOST 0 hostdrv

* code outputs into the host
XLQA0 QA0 VDDHOST 0 hostload
XLQA1 QA1 VDDHOST 0 hostload
XLQA2 QA2 VDDHOST 0 hostload
XLQB0 QB0 VDDHOST 0 hostload
XLQB1 QB1 VDDHOST 0 hostload
XLQB2 QB2 VDDHOST 0 hostload

* The gated supplies start full, since with their headers off they have no operating point of their own.
.ic v(xfinmac.vwl)={vdd} v(xfinmac.xflasha.vddf)={vdd} v(xfinmac.xflashb.vddf)={vdd}

XFINMAC CLK EN WE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WROW0 WROW1 WROW2 WROW3 WROW4 WROW5 WROW6 WROW7 WROW8 WROW9 WROW10 WROW11 WROW12 WROW13 WROW14 WROW15
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ CSEL0 CSEL1 CSEL2 TRIM0 TRIM1 TRIM2 QA0 QA1 QA2 QB0 QB1 QB2 VDD VDDC VDDP VDDM VDDQ VDDR 0 finmac

* retained data: the runner adds the pattern's .ic lines here

* Power-down is entered by 115 ns. The gated supplies then drift on their own capacitors for tens of
* microseconds, but the supply currents had settled within 0.4 % by 2 us at ff (1.730 uA over 2 to 3 us
* against 1.726 uA over 40 to 60 us), so the current is read over the last 0.5 us of a 1.5 us run, with its
* drift between the two halves printed.
* reltol 1e-3: against 1e-4, the worse total moved by 0.8 nA and each group by 3 nA or less, in two thirds of the time
.option reltol=1e-3
.tran 10n 1.5u

.control
set num_threads=1
save v(EN) v(xfinmac.xctrl.enq) v(xfinmac.xctrl.vwl) v(xfinmac.xctrl.foot) i(VDD) i(VDDC) i(VDDP) i(VDDM) i(VDDQ) i(VDDR) i(VSEQ)
run

* power-down reached
* A macro that is still enabled gives no figure, so the row cannot pass on a wrong state.
meas tran enable find v(EN) at=1.49u > /dev/null
meas tran enabled find v(xfinmac.xctrl.enq) at=1.49u > /dev/null
if enable gt 0.1 or enabled gt 0.1
  echo "error: EN or ctrl's registered EN is still high"
else
  meas tran ctrl_i avg i(VDD) from=1u to=1.5u > /dev/null
  meas tran cells_i avg i(VDDC) from=1u to=1.5u > /dev/null
  meas tran column_i avg i(VDDP) from=1u to=1.5u > /dev/null
  meas tran mux_i avg i(VDDM) from=1u to=1.5u > /dev/null
  meas tran converter_i avg i(VDDQ) from=1u to=1.5u > /dev/null
  meas tran reference_i avg i(VDDR) from=1u to=1.5u > /dev/null
  meas tran sequencer_i avg i(VSEQ) from=1u to=1.5u > /dev/null
  let cells_ua = -cells_i * 1e6
  let column_ua = -column_i * 1e6
  let ctrl_ua = -ctrl_i * 1e6
  let mux_ua = -mux_i * 1e6
  let converter_ua = -converter_i * 1e6
  let reference_ua = -reference_i * 1e6
  let sequencer_ua = -sequencer_i * 1e6
  let total_ua = cells_ua + column_ua + ctrl_ua + mux_ua + converter_ua + reference_ua + sequencer_ua
  let supply = i(VDD) + i(VDDC) + i(VDDP) + i(VDDM) + i(VDDQ) + i(VDDR) + i(VSEQ)
  meas tran first avg supply from=1u to=1.25u > /dev/null
  meas tran second avg supply from=1.25u to=1.5u > /dev/null
  let drift_pct = 100 * (second - first) / first
  echo "cells_ua = $&cells_ua"
  echo "column_ua = $&column_ua"
  echo "ctrl_ua = $&ctrl_ua"
  echo "mux_ua = $&mux_ua"
  echo "converter_ua = $&converter_ua"
  echo "reference_ua = $&reference_ua"
  echo "sequencer_ua = $&sequencer_ua"
  echo "total_ua = $&total_ua"
  echo "drift_pct = $&drift_pct"
end
.endc

.end
