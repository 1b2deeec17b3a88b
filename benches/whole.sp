* whole: the macro with its synthesised sequencer, every input pin held by the host, stepped by finmac.wholebench
.include $ROOT/benches/host.sp
.include $ROOT/ip/flash.sp
.include $ROOT/ip/array.sp
.include $ROOT/ip/finmac.sp
.include $ROOT/build/rtl/seq_cells.sp
.include $ROOT/build/kit/sg13g2_stdcell.spice

VDD VDD 0 {vdd}
* the host's drivers and loads have a supply of their own, so i(vdd) is the macro's alone
VHOST VHOST 0 {vdd}

* host clock, reset pulse and power-down pin
VCLK clk_host 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XDCLK clk_host CLK VHOST 0 hostdrv
* reset ends before the first CLK rise, which then samples PD high
VRSTN rstn_host 0 pwl(0 0 2n 0 2.05n {vdd})
XDRSTN rstn_host RST_N VHOST 0 hostdrv
VPD pd_host 0 {vdd}
XDPD pd_host PD VHOST 0 hostdrv

* sequencer as synthesised onto sg13g2_stdcell, driving EN and READY itself
XSEQ CLK RST_N PD EN READY VDD 0 seq
XLREADY READY VHOST 0 hostload

VACT0 act0_host 0 0
XDACT0 act0_host ACT0 VHOST 0 hostdrv
VACT1 act1_host 0 0
XDACT1 act1_host ACT1 VHOST 0 hostdrv
VACT2 act2_host 0 0
XDACT2 act2_host ACT2 VHOST 0 hostdrv
VACT3 act3_host 0 0
XDACT3 act3_host ACT3 VHOST 0 hostdrv
VACT4 act4_host 0 0
XDACT4 act4_host ACT4 VHOST 0 hostdrv
VACT5 act5_host 0 0
XDACT5 act5_host ACT5 VHOST 0 hostdrv
VACT6 act6_host 0 0
XDACT6 act6_host ACT6 VHOST 0 hostdrv
VACT7 act7_host 0 0
XDACT7 act7_host ACT7 VHOST 0 hostdrv
VACT8 act8_host 0 0
XDACT8 act8_host ACT8 VHOST 0 hostdrv
VACT9 act9_host 0 0
XDACT9 act9_host ACT9 VHOST 0 hostdrv
VACT10 act10_host 0 0
XDACT10 act10_host ACT10 VHOST 0 hostdrv
VACT11 act11_host 0 0
XDACT11 act11_host ACT11 VHOST 0 hostdrv
VACT12 act12_host 0 0
XDACT12 act12_host ACT12 VHOST 0 hostdrv
VACT13 act13_host 0 0
XDACT13 act13_host ACT13 VHOST 0 hostdrv
VACT14 act14_host 0 0
XDACT14 act14_host ACT14 VHOST 0 hostdrv
VACT15 act15_host 0 0
XDACT15 act15_host ACT15 VHOST 0 hostdrv
VWROW0 wrow0_host 0 0
XDWROW0 wrow0_host WROW0 VHOST 0 hostdrv
VWROW1 wrow1_host 0 0
XDWROW1 wrow1_host WROW1 VHOST 0 hostdrv
VWROW2 wrow2_host 0 0
XDWROW2 wrow2_host WROW2 VHOST 0 hostdrv
VWROW3 wrow3_host 0 0
XDWROW3 wrow3_host WROW3 VHOST 0 hostdrv
VWROW4 wrow4_host 0 0
XDWROW4 wrow4_host WROW4 VHOST 0 hostdrv
VWROW5 wrow5_host 0 0
XDWROW5 wrow5_host WROW5 VHOST 0 hostdrv
VWROW6 wrow6_host 0 0
XDWROW6 wrow6_host WROW6 VHOST 0 hostdrv
VWROW7 wrow7_host 0 0
XDWROW7 wrow7_host WROW7 VHOST 0 hostdrv
VWROW8 wrow8_host 0 0
XDWROW8 wrow8_host WROW8 VHOST 0 hostdrv
VWROW9 wrow9_host 0 0
XDWROW9 wrow9_host WROW9 VHOST 0 hostdrv
VWROW10 wrow10_host 0 0
XDWROW10 wrow10_host WROW10 VHOST 0 hostdrv
VWROW11 wrow11_host 0 0
XDWROW11 wrow11_host WROW11 VHOST 0 hostdrv
VWROW12 wrow12_host 0 0
XDWROW12 wrow12_host WROW12 VHOST 0 hostdrv
VWROW13 wrow13_host 0 0
XDWROW13 wrow13_host WROW13 VHOST 0 hostdrv
VWROW14 wrow14_host 0 0
XDWROW14 wrow14_host WROW14 VHOST 0 hostdrv
VWROW15 wrow15_host 0 0
XDWROW15 wrow15_host WROW15 VHOST 0 hostdrv
VWDATA0 wdata0_host 0 0
XDWDATA0 wdata0_host WDATA0 VHOST 0 hostdrv
VWDATA1 wdata1_host 0 0
XDWDATA1 wdata1_host WDATA1 VHOST 0 hostdrv
VWDATA2 wdata2_host 0 0
XDWDATA2 wdata2_host WDATA2 VHOST 0 hostdrv
VWDATA3 wdata3_host 0 0
XDWDATA3 wdata3_host WDATA3 VHOST 0 hostdrv
VWDATA4 wdata4_host 0 0
XDWDATA4 wdata4_host WDATA4 VHOST 0 hostdrv
VWDATA5 wdata5_host 0 0
XDWDATA5 wdata5_host WDATA5 VHOST 0 hostdrv
VWDATA6 wdata6_host 0 0
XDWDATA6 wdata6_host WDATA6 VHOST 0 hostdrv
VWDATA7 wdata7_host 0 0
XDWDATA7 wdata7_host WDATA7 VHOST 0 hostdrv
VWDATA8 wdata8_host 0 0
XDWDATA8 wdata8_host WDATA8 VHOST 0 hostdrv
VWDATA9 wdata9_host 0 0
XDWDATA9 wdata9_host WDATA9 VHOST 0 hostdrv
VWDATA10 wdata10_host 0 0
XDWDATA10 wdata10_host WDATA10 VHOST 0 hostdrv
VWDATA11 wdata11_host 0 0
XDWDATA11 wdata11_host WDATA11 VHOST 0 hostdrv
VWDATA12 wdata12_host 0 0
XDWDATA12 wdata12_host WDATA12 VHOST 0 hostdrv
VWDATA13 wdata13_host 0 0
XDWDATA13 wdata13_host WDATA13 VHOST 0 hostdrv
VWDATA14 wdata14_host 0 0
XDWDATA14 wdata14_host WDATA14 VHOST 0 hostdrv
VWDATA15 wdata15_host 0 0
XDWDATA15 wdata15_host WDATA15 VHOST 0 hostdrv
VCSEL0 csel0_host 0 0
XDCSEL0 csel0_host CSEL0 VHOST 0 hostdrv
VCSEL1 csel1_host 0 0
XDCSEL1 csel1_host CSEL1 VHOST 0 hostdrv
VCSEL2 csel2_host 0 0
XDCSEL2 csel2_host CSEL2 VHOST 0 hostdrv
VTRIM0 trim0_host 0 0
XDTRIM0 trim0_host TRIM0 VHOST 0 hostdrv
VTRIM1 trim1_host 0 0
XDTRIM1 trim1_host TRIM1 VHOST 0 hostdrv
VTRIM2 trim2_host 0 {vdd}
XDTRIM2 trim2_host TRIM2 VHOST 0 hostdrv
VWE we_host 0 0
XDWE we_host WE VHOST 0 hostdrv

XTOP CLK EN WE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WROW0 WROW1 WROW2 WROW3 WROW4 WROW5 WROW6 WROW7 WROW8 WROW9 WROW10 WROW11 WROW12 WROW13 WROW14 WROW15
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ CSEL0 CSEL1 CSEL2 TRIM0 TRIM1 TRIM2 QA0 QA1 QA2 QB0 QB1 QB2 VDD VDD VDD VDD VDD VDD 0 finmac
XLQA0 QA0 VHOST 0 hostload
XLQA1 QA1 VHOST 0 hostload
XLQA2 QA2 VHOST 0 hostload
XLQB0 QB0 VHOST 0 hostload
XLQB1 QB1 VHOST 0 hostload
XLQB2 QB2 VHOST 0 hostload

* The gated supplies start full, since with their headers off they have no operating point of their own.
.ic v(xtop.vwl)={vdd} v(xtop.xflasha.vddf)={vdd} v(xtop.xflashb.vddf)={vdd}
* power-up state of the array: every cell holds 0 until the pattern is written, so no latch starts metastable
* Only q is set, since qb follows through the cell's inverter. ngspice holds each .ic node by clearing its matrix
* row at every operating-point iteration, a pass over all nodes, so a second node per cell doubled that cost.
.ic v(xtop.xarray.xc0.xcell0.q)=0 v(xtop.xarray.xc0.xcell1.q)=0 v(xtop.xarray.xc0.xcell2.q)=0 v(xtop.xarray.xc0.xcell3.q)=0 v(xtop.xarray.xc0.xcell4.q)=0 v(xtop.xarray.xc0.xcell5.q)=0 v(xtop.xarray.xc0.xcell6.q)=0 v(xtop.xarray.xc0.xcell7.q)=0
.ic v(xtop.xarray.xc0.xcell8.q)=0 v(xtop.xarray.xc0.xcell9.q)=0 v(xtop.xarray.xc0.xcell10.q)=0 v(xtop.xarray.xc0.xcell11.q)=0 v(xtop.xarray.xc0.xcell12.q)=0 v(xtop.xarray.xc0.xcell13.q)=0 v(xtop.xarray.xc0.xcell14.q)=0 v(xtop.xarray.xc0.xcell15.q)=0
.ic v(xtop.xarray.xc1.xcell0.q)=0 v(xtop.xarray.xc1.xcell1.q)=0 v(xtop.xarray.xc1.xcell2.q)=0 v(xtop.xarray.xc1.xcell3.q)=0 v(xtop.xarray.xc1.xcell4.q)=0 v(xtop.xarray.xc1.xcell5.q)=0 v(xtop.xarray.xc1.xcell6.q)=0 v(xtop.xarray.xc1.xcell7.q)=0
.ic v(xtop.xarray.xc1.xcell8.q)=0 v(xtop.xarray.xc1.xcell9.q)=0 v(xtop.xarray.xc1.xcell10.q)=0 v(xtop.xarray.xc1.xcell11.q)=0 v(xtop.xarray.xc1.xcell12.q)=0 v(xtop.xarray.xc1.xcell13.q)=0 v(xtop.xarray.xc1.xcell14.q)=0 v(xtop.xarray.xc1.xcell15.q)=0
.ic v(xtop.xarray.xc2.xcell0.q)=0 v(xtop.xarray.xc2.xcell1.q)=0 v(xtop.xarray.xc2.xcell2.q)=0 v(xtop.xarray.xc2.xcell3.q)=0 v(xtop.xarray.xc2.xcell4.q)=0 v(xtop.xarray.xc2.xcell5.q)=0 v(xtop.xarray.xc2.xcell6.q)=0 v(xtop.xarray.xc2.xcell7.q)=0
.ic v(xtop.xarray.xc2.xcell8.q)=0 v(xtop.xarray.xc2.xcell9.q)=0 v(xtop.xarray.xc2.xcell10.q)=0 v(xtop.xarray.xc2.xcell11.q)=0 v(xtop.xarray.xc2.xcell12.q)=0 v(xtop.xarray.xc2.xcell13.q)=0 v(xtop.xarray.xc2.xcell14.q)=0 v(xtop.xarray.xc2.xcell15.q)=0
.ic v(xtop.xarray.xc3.xcell0.q)=0 v(xtop.xarray.xc3.xcell1.q)=0 v(xtop.xarray.xc3.xcell2.q)=0 v(xtop.xarray.xc3.xcell3.q)=0 v(xtop.xarray.xc3.xcell4.q)=0 v(xtop.xarray.xc3.xcell5.q)=0 v(xtop.xarray.xc3.xcell6.q)=0 v(xtop.xarray.xc3.xcell7.q)=0
.ic v(xtop.xarray.xc3.xcell8.q)=0 v(xtop.xarray.xc3.xcell9.q)=0 v(xtop.xarray.xc3.xcell10.q)=0 v(xtop.xarray.xc3.xcell11.q)=0 v(xtop.xarray.xc3.xcell12.q)=0 v(xtop.xarray.xc3.xcell13.q)=0 v(xtop.xarray.xc3.xcell14.q)=0 v(xtop.xarray.xc3.xcell15.q)=0
.ic v(xtop.xarray.xc4.xcell0.q)=0 v(xtop.xarray.xc4.xcell1.q)=0 v(xtop.xarray.xc4.xcell2.q)=0 v(xtop.xarray.xc4.xcell3.q)=0 v(xtop.xarray.xc4.xcell4.q)=0 v(xtop.xarray.xc4.xcell5.q)=0 v(xtop.xarray.xc4.xcell6.q)=0 v(xtop.xarray.xc4.xcell7.q)=0
.ic v(xtop.xarray.xc4.xcell8.q)=0 v(xtop.xarray.xc4.xcell9.q)=0 v(xtop.xarray.xc4.xcell10.q)=0 v(xtop.xarray.xc4.xcell11.q)=0 v(xtop.xarray.xc4.xcell12.q)=0 v(xtop.xarray.xc4.xcell13.q)=0 v(xtop.xarray.xc4.xcell14.q)=0 v(xtop.xarray.xc4.xcell15.q)=0
.ic v(xtop.xarray.xc5.xcell0.q)=0 v(xtop.xarray.xc5.xcell1.q)=0 v(xtop.xarray.xc5.xcell2.q)=0 v(xtop.xarray.xc5.xcell3.q)=0 v(xtop.xarray.xc5.xcell4.q)=0 v(xtop.xarray.xc5.xcell5.q)=0 v(xtop.xarray.xc5.xcell6.q)=0 v(xtop.xarray.xc5.xcell7.q)=0
.ic v(xtop.xarray.xc5.xcell8.q)=0 v(xtop.xarray.xc5.xcell9.q)=0 v(xtop.xarray.xc5.xcell10.q)=0 v(xtop.xarray.xc5.xcell11.q)=0 v(xtop.xarray.xc5.xcell12.q)=0 v(xtop.xarray.xc5.xcell13.q)=0 v(xtop.xarray.xc5.xcell14.q)=0 v(xtop.xarray.xc5.xcell15.q)=0
.ic v(xtop.xarray.xc6.xcell0.q)=0 v(xtop.xarray.xc6.xcell1.q)=0 v(xtop.xarray.xc6.xcell2.q)=0 v(xtop.xarray.xc6.xcell3.q)=0 v(xtop.xarray.xc6.xcell4.q)=0 v(xtop.xarray.xc6.xcell5.q)=0 v(xtop.xarray.xc6.xcell6.q)=0 v(xtop.xarray.xc6.xcell7.q)=0
.ic v(xtop.xarray.xc6.xcell8.q)=0 v(xtop.xarray.xc6.xcell9.q)=0 v(xtop.xarray.xc6.xcell10.q)=0 v(xtop.xarray.xc6.xcell11.q)=0 v(xtop.xarray.xc6.xcell12.q)=0 v(xtop.xarray.xc6.xcell13.q)=0 v(xtop.xarray.xc6.xcell14.q)=0 v(xtop.xarray.xc6.xcell15.q)=0
.ic v(xtop.xarray.xc7.xcell0.q)=0 v(xtop.xarray.xc7.xcell1.q)=0 v(xtop.xarray.xc7.xcell2.q)=0 v(xtop.xarray.xc7.xcell3.q)=0 v(xtop.xarray.xc7.xcell4.q)=0 v(xtop.xarray.xc7.xcell5.q)=0 v(xtop.xarray.xc7.xcell6.q)=0 v(xtop.xarray.xc7.xcell7.q)=0
.ic v(xtop.xarray.xc7.xcell8.q)=0 v(xtop.xarray.xc7.xcell9.q)=0 v(xtop.xarray.xc7.xcell10.q)=0 v(xtop.xarray.xc7.xcell11.q)=0 v(xtop.xarray.xc7.xcell12.q)=0 v(xtop.xarray.xc7.xcell13.q)=0 v(xtop.xarray.xc7.xcell14.q)=0 v(xtop.xarray.xc7.xcell15.q)=0
.ic v(xtop.xarray.xc8.xcell0.q)=0 v(xtop.xarray.xc8.xcell1.q)=0 v(xtop.xarray.xc8.xcell2.q)=0 v(xtop.xarray.xc8.xcell3.q)=0 v(xtop.xarray.xc8.xcell4.q)=0 v(xtop.xarray.xc8.xcell5.q)=0 v(xtop.xarray.xc8.xcell6.q)=0 v(xtop.xarray.xc8.xcell7.q)=0
.ic v(xtop.xarray.xc8.xcell8.q)=0 v(xtop.xarray.xc8.xcell9.q)=0 v(xtop.xarray.xc8.xcell10.q)=0 v(xtop.xarray.xc8.xcell11.q)=0 v(xtop.xarray.xc8.xcell12.q)=0 v(xtop.xarray.xc8.xcell13.q)=0 v(xtop.xarray.xc8.xcell14.q)=0 v(xtop.xarray.xc8.xcell15.q)=0
.ic v(xtop.xarray.xc9.xcell0.q)=0 v(xtop.xarray.xc9.xcell1.q)=0 v(xtop.xarray.xc9.xcell2.q)=0 v(xtop.xarray.xc9.xcell3.q)=0 v(xtop.xarray.xc9.xcell4.q)=0 v(xtop.xarray.xc9.xcell5.q)=0 v(xtop.xarray.xc9.xcell6.q)=0 v(xtop.xarray.xc9.xcell7.q)=0
.ic v(xtop.xarray.xc9.xcell8.q)=0 v(xtop.xarray.xc9.xcell9.q)=0 v(xtop.xarray.xc9.xcell10.q)=0 v(xtop.xarray.xc9.xcell11.q)=0 v(xtop.xarray.xc9.xcell12.q)=0 v(xtop.xarray.xc9.xcell13.q)=0 v(xtop.xarray.xc9.xcell14.q)=0 v(xtop.xarray.xc9.xcell15.q)=0
.ic v(xtop.xarray.xc10.xcell0.q)=0 v(xtop.xarray.xc10.xcell1.q)=0 v(xtop.xarray.xc10.xcell2.q)=0 v(xtop.xarray.xc10.xcell3.q)=0 v(xtop.xarray.xc10.xcell4.q)=0 v(xtop.xarray.xc10.xcell5.q)=0 v(xtop.xarray.xc10.xcell6.q)=0 v(xtop.xarray.xc10.xcell7.q)=0
.ic v(xtop.xarray.xc10.xcell8.q)=0 v(xtop.xarray.xc10.xcell9.q)=0 v(xtop.xarray.xc10.xcell10.q)=0 v(xtop.xarray.xc10.xcell11.q)=0 v(xtop.xarray.xc10.xcell12.q)=0 v(xtop.xarray.xc10.xcell13.q)=0 v(xtop.xarray.xc10.xcell14.q)=0 v(xtop.xarray.xc10.xcell15.q)=0
.ic v(xtop.xarray.xc11.xcell0.q)=0 v(xtop.xarray.xc11.xcell1.q)=0 v(xtop.xarray.xc11.xcell2.q)=0 v(xtop.xarray.xc11.xcell3.q)=0 v(xtop.xarray.xc11.xcell4.q)=0 v(xtop.xarray.xc11.xcell5.q)=0 v(xtop.xarray.xc11.xcell6.q)=0 v(xtop.xarray.xc11.xcell7.q)=0
.ic v(xtop.xarray.xc11.xcell8.q)=0 v(xtop.xarray.xc11.xcell9.q)=0 v(xtop.xarray.xc11.xcell10.q)=0 v(xtop.xarray.xc11.xcell11.q)=0 v(xtop.xarray.xc11.xcell12.q)=0 v(xtop.xarray.xc11.xcell13.q)=0 v(xtop.xarray.xc11.xcell14.q)=0 v(xtop.xarray.xc11.xcell15.q)=0
.ic v(xtop.xarray.xc12.xcell0.q)=0 v(xtop.xarray.xc12.xcell1.q)=0 v(xtop.xarray.xc12.xcell2.q)=0 v(xtop.xarray.xc12.xcell3.q)=0 v(xtop.xarray.xc12.xcell4.q)=0 v(xtop.xarray.xc12.xcell5.q)=0 v(xtop.xarray.xc12.xcell6.q)=0 v(xtop.xarray.xc12.xcell7.q)=0
.ic v(xtop.xarray.xc12.xcell8.q)=0 v(xtop.xarray.xc12.xcell9.q)=0 v(xtop.xarray.xc12.xcell10.q)=0 v(xtop.xarray.xc12.xcell11.q)=0 v(xtop.xarray.xc12.xcell12.q)=0 v(xtop.xarray.xc12.xcell13.q)=0 v(xtop.xarray.xc12.xcell14.q)=0 v(xtop.xarray.xc12.xcell15.q)=0
.ic v(xtop.xarray.xc13.xcell0.q)=0 v(xtop.xarray.xc13.xcell1.q)=0 v(xtop.xarray.xc13.xcell2.q)=0 v(xtop.xarray.xc13.xcell3.q)=0 v(xtop.xarray.xc13.xcell4.q)=0 v(xtop.xarray.xc13.xcell5.q)=0 v(xtop.xarray.xc13.xcell6.q)=0 v(xtop.xarray.xc13.xcell7.q)=0
.ic v(xtop.xarray.xc13.xcell8.q)=0 v(xtop.xarray.xc13.xcell9.q)=0 v(xtop.xarray.xc13.xcell10.q)=0 v(xtop.xarray.xc13.xcell11.q)=0 v(xtop.xarray.xc13.xcell12.q)=0 v(xtop.xarray.xc13.xcell13.q)=0 v(xtop.xarray.xc13.xcell14.q)=0 v(xtop.xarray.xc13.xcell15.q)=0
.ic v(xtop.xarray.xc14.xcell0.q)=0 v(xtop.xarray.xc14.xcell1.q)=0 v(xtop.xarray.xc14.xcell2.q)=0 v(xtop.xarray.xc14.xcell3.q)=0 v(xtop.xarray.xc14.xcell4.q)=0 v(xtop.xarray.xc14.xcell5.q)=0 v(xtop.xarray.xc14.xcell6.q)=0 v(xtop.xarray.xc14.xcell7.q)=0
.ic v(xtop.xarray.xc14.xcell8.q)=0 v(xtop.xarray.xc14.xcell9.q)=0 v(xtop.xarray.xc14.xcell10.q)=0 v(xtop.xarray.xc14.xcell11.q)=0 v(xtop.xarray.xc14.xcell12.q)=0 v(xtop.xarray.xc14.xcell13.q)=0 v(xtop.xarray.xc14.xcell14.q)=0 v(xtop.xarray.xc14.xcell15.q)=0
.ic v(xtop.xarray.xc15.xcell0.q)=0 v(xtop.xarray.xc15.xcell1.q)=0 v(xtop.xarray.xc15.xcell2.q)=0 v(xtop.xarray.xc15.xcell3.q)=0 v(xtop.xarray.xc15.xcell4.q)=0 v(xtop.xarray.xc15.xcell5.q)=0 v(xtop.xarray.xc15.xcell6.q)=0 v(xtop.xarray.xc15.xcell7.q)=0
.ic v(xtop.xarray.xc15.xcell8.q)=0 v(xtop.xarray.xc15.xcell9.q)=0 v(xtop.xarray.xc15.xcell10.q)=0 v(xtop.xarray.xc15.xcell11.q)=0 v(xtop.xarray.xc15.xcell12.q)=0 v(xtop.xarray.xc15.xcell13.q)=0 v(xtop.xarray.xc15.xcell14.q)=0 v(xtop.xarray.xc15.xcell15.q)=0

.save v(qa0) v(qa1) v(qa2) v(qb0) v(qb1) v(qb2) v(ready) i(vdd)
* written cells, read back at the end
.save v(xtop.xarray.xc0.xcell0.q) v(xtop.xarray.xc0.xcell1.q) v(xtop.xarray.xc0.xcell2.q) v(xtop.xarray.xc0.xcell3.q) v(xtop.xarray.xc0.xcell4.q) v(xtop.xarray.xc0.xcell5.q) v(xtop.xarray.xc0.xcell6.q) v(xtop.xarray.xc1.xcell0.q) v(xtop.xarray.xc1.xcell1.q) v(xtop.xarray.xc1.xcell2.q) v(xtop.xarray.xc1.xcell3.q) v(xtop.xarray.xc1.xcell4.q) v(xtop.xarray.xc1.xcell5.q) v(xtop.xarray.xc1.xcell6.q) v(xtop.xarray.xc2.xcell0.q) v(xtop.xarray.xc2.xcell1.q) v(xtop.xarray.xc2.xcell2.q) v(xtop.xarray.xc2.xcell3.q) v(xtop.xarray.xc2.xcell4.q) v(xtop.xarray.xc2.xcell5.q) v(xtop.xarray.xc2.xcell6.q) v(xtop.xarray.xc3.xcell0.q) v(xtop.xarray.xc3.xcell1.q) v(xtop.xarray.xc3.xcell2.q) v(xtop.xarray.xc3.xcell3.q) v(xtop.xarray.xc3.xcell4.q) v(xtop.xarray.xc3.xcell5.q) v(xtop.xarray.xc3.xcell6.q) v(xtop.xarray.xc4.xcell0.q) v(xtop.xarray.xc4.xcell1.q) v(xtop.xarray.xc4.xcell2.q) v(xtop.xarray.xc4.xcell3.q) v(xtop.xarray.xc4.xcell4.q) v(xtop.xarray.xc4.xcell5.q) v(xtop.xarray.xc4.xcell6.q) v(xtop.xarray.xc5.xcell0.q) v(xtop.xarray.xc5.xcell1.q) v(xtop.xarray.xc5.xcell2.q) v(xtop.xarray.xc5.xcell3.q) v(xtop.xarray.xc5.xcell4.q) v(xtop.xarray.xc5.xcell5.q) v(xtop.xarray.xc5.xcell6.q) v(xtop.xarray.xc6.xcell0.q) v(xtop.xarray.xc6.xcell1.q) v(xtop.xarray.xc6.xcell2.q) v(xtop.xarray.xc6.xcell3.q) v(xtop.xarray.xc6.xcell4.q) v(xtop.xarray.xc6.xcell5.q) v(xtop.xarray.xc6.xcell6.q) v(xtop.xarray.xc7.xcell0.q) v(xtop.xarray.xc7.xcell1.q) v(xtop.xarray.xc7.xcell2.q) v(xtop.xarray.xc7.xcell3.q) v(xtop.xarray.xc7.xcell4.q) v(xtop.xarray.xc7.xcell5.q) v(xtop.xarray.xc7.xcell6.q) v(xtop.xarray.xc8.xcell0.q) v(xtop.xarray.xc8.xcell1.q) v(xtop.xarray.xc8.xcell2.q) v(xtop.xarray.xc8.xcell3.q) v(xtop.xarray.xc8.xcell4.q) v(xtop.xarray.xc8.xcell5.q) v(xtop.xarray.xc8.xcell6.q) v(xtop.xarray.xc9.xcell0.q) v(xtop.xarray.xc9.xcell1.q) v(xtop.xarray.xc9.xcell2.q) v(xtop.xarray.xc9.xcell3.q) v(xtop.xarray.xc9.xcell4.q) v(xtop.xarray.xc9.xcell5.q) v(xtop.xarray.xc9.xcell6.q) v(xtop.xarray.xc10.xcell0.q) v(xtop.xarray.xc10.xcell1.q) v(xtop.xarray.xc10.xcell2.q) v(xtop.xarray.xc10.xcell3.q) v(xtop.xarray.xc10.xcell4.q) v(xtop.xarray.xc10.xcell5.q) v(xtop.xarray.xc10.xcell6.q) v(xtop.xarray.xc11.xcell0.q) v(xtop.xarray.xc11.xcell1.q) v(xtop.xarray.xc11.xcell2.q) v(xtop.xarray.xc11.xcell3.q) v(xtop.xarray.xc11.xcell4.q) v(xtop.xarray.xc11.xcell5.q) v(xtop.xarray.xc11.xcell6.q) v(xtop.xarray.xc12.xcell0.q) v(xtop.xarray.xc12.xcell1.q) v(xtop.xarray.xc12.xcell2.q) v(xtop.xarray.xc12.xcell3.q) v(xtop.xarray.xc12.xcell4.q) v(xtop.xarray.xc12.xcell5.q) v(xtop.xarray.xc12.xcell6.q) v(xtop.xarray.xc13.xcell0.q) v(xtop.xarray.xc13.xcell1.q) v(xtop.xarray.xc13.xcell2.q) v(xtop.xarray.xc13.xcell3.q) v(xtop.xarray.xc13.xcell4.q) v(xtop.xarray.xc13.xcell5.q) v(xtop.xarray.xc13.xcell6.q) v(xtop.xarray.xc14.xcell0.q) v(xtop.xarray.xc14.xcell1.q) v(xtop.xarray.xc14.xcell2.q) v(xtop.xarray.xc14.xcell3.q) v(xtop.xarray.xc14.xcell4.q) v(xtop.xarray.xc14.xcell5.q) v(xtop.xarray.xc14.xcell6.q) v(xtop.xarray.xc15.xcell0.q) v(xtop.xarray.xc15.xcell1.q) v(xtop.xarray.xc15.xcell2.q) v(xtop.xarray.xc15.xcell3.q) v(xtop.xarray.xc15.xcell4.q) v(xtop.xarray.xc15.xcell5.q) v(xtop.xarray.xc15.xcell6.q)
