retention: whole macro in power-down, supply current from a transient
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
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD VDD 0 {vdd}
* The sequencer and the host drivers have supplies of their own, so each current is read apart.
VSEQ VDDSEQ 0 {vdd}
VHOST VDDHOST 0 {vdd}

* host: reset at power-up with PD high, two clock cycles for ctrl to take EN low, then the clock stops low
VCLK clk_host 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
VRSTN rstn_host 0 pwl(0 0 2n 0 2.05n {vdd})
VPD pd_host 0 {vdd}
XDCLK clk_host CLK VDDHOST 0 hostdrv
XDRSTN rstn_host RST_N VDDHOST 0 hostdrv
XDPD pd_host PD VDDHOST 0 hostdrv

* sequencer, its EN straight into ctrl
XSEQ CLK RST_N PD EN READY VDDSEQ 0 seq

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

XFINMAC CLK EN WE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12
+ ACT13 ACT14 ACT15 WROW0 WROW1 WROW2 WROW3 WROW4 WROW5 WROW6 WROW7 WROW8 WROW9 WROW10 WROW11 WROW12
+ WROW13 WROW14 WROW15 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12
+ WDATA13 WDATA14 WDATA15 CSEL0 CSEL1 CSEL2 TRIM0 TRIM1 TRIM2 QA0 QA1 QA2 QB0 QB1 QB2 VDD
+ 0 finmac

* checkerboard of retained data
.ic v(xfinmac.xarray.xc0.xcell0.q)={vdd} v(xfinmac.xarray.xc0.xcell0.qb)=0 v(xfinmac.xarray.xc0.xcell1.q)=0 v(xfinmac.xarray.xc0.xcell1.qb)={vdd} v(xfinmac.xarray.xc0.xcell2.q)={vdd} v(xfinmac.xarray.xc0.xcell2.qb)=0 v(xfinmac.xarray.xc0.xcell3.q)=0 v(xfinmac.xarray.xc0.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc0.xcell4.q)={vdd} v(xfinmac.xarray.xc0.xcell4.qb)=0 v(xfinmac.xarray.xc0.xcell5.q)=0 v(xfinmac.xarray.xc0.xcell5.qb)={vdd} v(xfinmac.xarray.xc0.xcell6.q)={vdd} v(xfinmac.xarray.xc0.xcell6.qb)=0 v(xfinmac.xarray.xc0.xcell7.q)=0 v(xfinmac.xarray.xc0.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc0.xcell8.q)={vdd} v(xfinmac.xarray.xc0.xcell8.qb)=0 v(xfinmac.xarray.xc0.xcell9.q)=0 v(xfinmac.xarray.xc0.xcell9.qb)={vdd} v(xfinmac.xarray.xc0.xcell10.q)={vdd} v(xfinmac.xarray.xc0.xcell10.qb)=0 v(xfinmac.xarray.xc0.xcell11.q)=0 v(xfinmac.xarray.xc0.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc0.xcell12.q)={vdd} v(xfinmac.xarray.xc0.xcell12.qb)=0 v(xfinmac.xarray.xc0.xcell13.q)=0 v(xfinmac.xarray.xc0.xcell13.qb)={vdd} v(xfinmac.xarray.xc0.xcell14.q)={vdd} v(xfinmac.xarray.xc0.xcell14.qb)=0 v(xfinmac.xarray.xc0.xcell15.q)=0 v(xfinmac.xarray.xc0.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc1.xcell0.q)=0 v(xfinmac.xarray.xc1.xcell0.qb)={vdd} v(xfinmac.xarray.xc1.xcell1.q)={vdd} v(xfinmac.xarray.xc1.xcell1.qb)=0 v(xfinmac.xarray.xc1.xcell2.q)=0 v(xfinmac.xarray.xc1.xcell2.qb)={vdd} v(xfinmac.xarray.xc1.xcell3.q)={vdd} v(xfinmac.xarray.xc1.xcell3.qb)=0
.ic v(xfinmac.xarray.xc1.xcell4.q)=0 v(xfinmac.xarray.xc1.xcell4.qb)={vdd} v(xfinmac.xarray.xc1.xcell5.q)={vdd} v(xfinmac.xarray.xc1.xcell5.qb)=0 v(xfinmac.xarray.xc1.xcell6.q)=0 v(xfinmac.xarray.xc1.xcell6.qb)={vdd} v(xfinmac.xarray.xc1.xcell7.q)={vdd} v(xfinmac.xarray.xc1.xcell7.qb)=0
.ic v(xfinmac.xarray.xc1.xcell8.q)=0 v(xfinmac.xarray.xc1.xcell8.qb)={vdd} v(xfinmac.xarray.xc1.xcell9.q)={vdd} v(xfinmac.xarray.xc1.xcell9.qb)=0 v(xfinmac.xarray.xc1.xcell10.q)=0 v(xfinmac.xarray.xc1.xcell10.qb)={vdd} v(xfinmac.xarray.xc1.xcell11.q)={vdd} v(xfinmac.xarray.xc1.xcell11.qb)=0
.ic v(xfinmac.xarray.xc1.xcell12.q)=0 v(xfinmac.xarray.xc1.xcell12.qb)={vdd} v(xfinmac.xarray.xc1.xcell13.q)={vdd} v(xfinmac.xarray.xc1.xcell13.qb)=0 v(xfinmac.xarray.xc1.xcell14.q)=0 v(xfinmac.xarray.xc1.xcell14.qb)={vdd} v(xfinmac.xarray.xc1.xcell15.q)={vdd} v(xfinmac.xarray.xc1.xcell15.qb)=0
.ic v(xfinmac.xarray.xc2.xcell0.q)={vdd} v(xfinmac.xarray.xc2.xcell0.qb)=0 v(xfinmac.xarray.xc2.xcell1.q)=0 v(xfinmac.xarray.xc2.xcell1.qb)={vdd} v(xfinmac.xarray.xc2.xcell2.q)={vdd} v(xfinmac.xarray.xc2.xcell2.qb)=0 v(xfinmac.xarray.xc2.xcell3.q)=0 v(xfinmac.xarray.xc2.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc2.xcell4.q)={vdd} v(xfinmac.xarray.xc2.xcell4.qb)=0 v(xfinmac.xarray.xc2.xcell5.q)=0 v(xfinmac.xarray.xc2.xcell5.qb)={vdd} v(xfinmac.xarray.xc2.xcell6.q)={vdd} v(xfinmac.xarray.xc2.xcell6.qb)=0 v(xfinmac.xarray.xc2.xcell7.q)=0 v(xfinmac.xarray.xc2.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc2.xcell8.q)={vdd} v(xfinmac.xarray.xc2.xcell8.qb)=0 v(xfinmac.xarray.xc2.xcell9.q)=0 v(xfinmac.xarray.xc2.xcell9.qb)={vdd} v(xfinmac.xarray.xc2.xcell10.q)={vdd} v(xfinmac.xarray.xc2.xcell10.qb)=0 v(xfinmac.xarray.xc2.xcell11.q)=0 v(xfinmac.xarray.xc2.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc2.xcell12.q)={vdd} v(xfinmac.xarray.xc2.xcell12.qb)=0 v(xfinmac.xarray.xc2.xcell13.q)=0 v(xfinmac.xarray.xc2.xcell13.qb)={vdd} v(xfinmac.xarray.xc2.xcell14.q)={vdd} v(xfinmac.xarray.xc2.xcell14.qb)=0 v(xfinmac.xarray.xc2.xcell15.q)=0 v(xfinmac.xarray.xc2.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc3.xcell0.q)=0 v(xfinmac.xarray.xc3.xcell0.qb)={vdd} v(xfinmac.xarray.xc3.xcell1.q)={vdd} v(xfinmac.xarray.xc3.xcell1.qb)=0 v(xfinmac.xarray.xc3.xcell2.q)=0 v(xfinmac.xarray.xc3.xcell2.qb)={vdd} v(xfinmac.xarray.xc3.xcell3.q)={vdd} v(xfinmac.xarray.xc3.xcell3.qb)=0
.ic v(xfinmac.xarray.xc3.xcell4.q)=0 v(xfinmac.xarray.xc3.xcell4.qb)={vdd} v(xfinmac.xarray.xc3.xcell5.q)={vdd} v(xfinmac.xarray.xc3.xcell5.qb)=0 v(xfinmac.xarray.xc3.xcell6.q)=0 v(xfinmac.xarray.xc3.xcell6.qb)={vdd} v(xfinmac.xarray.xc3.xcell7.q)={vdd} v(xfinmac.xarray.xc3.xcell7.qb)=0
.ic v(xfinmac.xarray.xc3.xcell8.q)=0 v(xfinmac.xarray.xc3.xcell8.qb)={vdd} v(xfinmac.xarray.xc3.xcell9.q)={vdd} v(xfinmac.xarray.xc3.xcell9.qb)=0 v(xfinmac.xarray.xc3.xcell10.q)=0 v(xfinmac.xarray.xc3.xcell10.qb)={vdd} v(xfinmac.xarray.xc3.xcell11.q)={vdd} v(xfinmac.xarray.xc3.xcell11.qb)=0
.ic v(xfinmac.xarray.xc3.xcell12.q)=0 v(xfinmac.xarray.xc3.xcell12.qb)={vdd} v(xfinmac.xarray.xc3.xcell13.q)={vdd} v(xfinmac.xarray.xc3.xcell13.qb)=0 v(xfinmac.xarray.xc3.xcell14.q)=0 v(xfinmac.xarray.xc3.xcell14.qb)={vdd} v(xfinmac.xarray.xc3.xcell15.q)={vdd} v(xfinmac.xarray.xc3.xcell15.qb)=0
.ic v(xfinmac.xarray.xc4.xcell0.q)={vdd} v(xfinmac.xarray.xc4.xcell0.qb)=0 v(xfinmac.xarray.xc4.xcell1.q)=0 v(xfinmac.xarray.xc4.xcell1.qb)={vdd} v(xfinmac.xarray.xc4.xcell2.q)={vdd} v(xfinmac.xarray.xc4.xcell2.qb)=0 v(xfinmac.xarray.xc4.xcell3.q)=0 v(xfinmac.xarray.xc4.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc4.xcell4.q)={vdd} v(xfinmac.xarray.xc4.xcell4.qb)=0 v(xfinmac.xarray.xc4.xcell5.q)=0 v(xfinmac.xarray.xc4.xcell5.qb)={vdd} v(xfinmac.xarray.xc4.xcell6.q)={vdd} v(xfinmac.xarray.xc4.xcell6.qb)=0 v(xfinmac.xarray.xc4.xcell7.q)=0 v(xfinmac.xarray.xc4.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc4.xcell8.q)={vdd} v(xfinmac.xarray.xc4.xcell8.qb)=0 v(xfinmac.xarray.xc4.xcell9.q)=0 v(xfinmac.xarray.xc4.xcell9.qb)={vdd} v(xfinmac.xarray.xc4.xcell10.q)={vdd} v(xfinmac.xarray.xc4.xcell10.qb)=0 v(xfinmac.xarray.xc4.xcell11.q)=0 v(xfinmac.xarray.xc4.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc4.xcell12.q)={vdd} v(xfinmac.xarray.xc4.xcell12.qb)=0 v(xfinmac.xarray.xc4.xcell13.q)=0 v(xfinmac.xarray.xc4.xcell13.qb)={vdd} v(xfinmac.xarray.xc4.xcell14.q)={vdd} v(xfinmac.xarray.xc4.xcell14.qb)=0 v(xfinmac.xarray.xc4.xcell15.q)=0 v(xfinmac.xarray.xc4.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc5.xcell0.q)=0 v(xfinmac.xarray.xc5.xcell0.qb)={vdd} v(xfinmac.xarray.xc5.xcell1.q)={vdd} v(xfinmac.xarray.xc5.xcell1.qb)=0 v(xfinmac.xarray.xc5.xcell2.q)=0 v(xfinmac.xarray.xc5.xcell2.qb)={vdd} v(xfinmac.xarray.xc5.xcell3.q)={vdd} v(xfinmac.xarray.xc5.xcell3.qb)=0
.ic v(xfinmac.xarray.xc5.xcell4.q)=0 v(xfinmac.xarray.xc5.xcell4.qb)={vdd} v(xfinmac.xarray.xc5.xcell5.q)={vdd} v(xfinmac.xarray.xc5.xcell5.qb)=0 v(xfinmac.xarray.xc5.xcell6.q)=0 v(xfinmac.xarray.xc5.xcell6.qb)={vdd} v(xfinmac.xarray.xc5.xcell7.q)={vdd} v(xfinmac.xarray.xc5.xcell7.qb)=0
.ic v(xfinmac.xarray.xc5.xcell8.q)=0 v(xfinmac.xarray.xc5.xcell8.qb)={vdd} v(xfinmac.xarray.xc5.xcell9.q)={vdd} v(xfinmac.xarray.xc5.xcell9.qb)=0 v(xfinmac.xarray.xc5.xcell10.q)=0 v(xfinmac.xarray.xc5.xcell10.qb)={vdd} v(xfinmac.xarray.xc5.xcell11.q)={vdd} v(xfinmac.xarray.xc5.xcell11.qb)=0
.ic v(xfinmac.xarray.xc5.xcell12.q)=0 v(xfinmac.xarray.xc5.xcell12.qb)={vdd} v(xfinmac.xarray.xc5.xcell13.q)={vdd} v(xfinmac.xarray.xc5.xcell13.qb)=0 v(xfinmac.xarray.xc5.xcell14.q)=0 v(xfinmac.xarray.xc5.xcell14.qb)={vdd} v(xfinmac.xarray.xc5.xcell15.q)={vdd} v(xfinmac.xarray.xc5.xcell15.qb)=0
.ic v(xfinmac.xarray.xc6.xcell0.q)={vdd} v(xfinmac.xarray.xc6.xcell0.qb)=0 v(xfinmac.xarray.xc6.xcell1.q)=0 v(xfinmac.xarray.xc6.xcell1.qb)={vdd} v(xfinmac.xarray.xc6.xcell2.q)={vdd} v(xfinmac.xarray.xc6.xcell2.qb)=0 v(xfinmac.xarray.xc6.xcell3.q)=0 v(xfinmac.xarray.xc6.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc6.xcell4.q)={vdd} v(xfinmac.xarray.xc6.xcell4.qb)=0 v(xfinmac.xarray.xc6.xcell5.q)=0 v(xfinmac.xarray.xc6.xcell5.qb)={vdd} v(xfinmac.xarray.xc6.xcell6.q)={vdd} v(xfinmac.xarray.xc6.xcell6.qb)=0 v(xfinmac.xarray.xc6.xcell7.q)=0 v(xfinmac.xarray.xc6.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc6.xcell8.q)={vdd} v(xfinmac.xarray.xc6.xcell8.qb)=0 v(xfinmac.xarray.xc6.xcell9.q)=0 v(xfinmac.xarray.xc6.xcell9.qb)={vdd} v(xfinmac.xarray.xc6.xcell10.q)={vdd} v(xfinmac.xarray.xc6.xcell10.qb)=0 v(xfinmac.xarray.xc6.xcell11.q)=0 v(xfinmac.xarray.xc6.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc6.xcell12.q)={vdd} v(xfinmac.xarray.xc6.xcell12.qb)=0 v(xfinmac.xarray.xc6.xcell13.q)=0 v(xfinmac.xarray.xc6.xcell13.qb)={vdd} v(xfinmac.xarray.xc6.xcell14.q)={vdd} v(xfinmac.xarray.xc6.xcell14.qb)=0 v(xfinmac.xarray.xc6.xcell15.q)=0 v(xfinmac.xarray.xc6.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc7.xcell0.q)=0 v(xfinmac.xarray.xc7.xcell0.qb)={vdd} v(xfinmac.xarray.xc7.xcell1.q)={vdd} v(xfinmac.xarray.xc7.xcell1.qb)=0 v(xfinmac.xarray.xc7.xcell2.q)=0 v(xfinmac.xarray.xc7.xcell2.qb)={vdd} v(xfinmac.xarray.xc7.xcell3.q)={vdd} v(xfinmac.xarray.xc7.xcell3.qb)=0
.ic v(xfinmac.xarray.xc7.xcell4.q)=0 v(xfinmac.xarray.xc7.xcell4.qb)={vdd} v(xfinmac.xarray.xc7.xcell5.q)={vdd} v(xfinmac.xarray.xc7.xcell5.qb)=0 v(xfinmac.xarray.xc7.xcell6.q)=0 v(xfinmac.xarray.xc7.xcell6.qb)={vdd} v(xfinmac.xarray.xc7.xcell7.q)={vdd} v(xfinmac.xarray.xc7.xcell7.qb)=0
.ic v(xfinmac.xarray.xc7.xcell8.q)=0 v(xfinmac.xarray.xc7.xcell8.qb)={vdd} v(xfinmac.xarray.xc7.xcell9.q)={vdd} v(xfinmac.xarray.xc7.xcell9.qb)=0 v(xfinmac.xarray.xc7.xcell10.q)=0 v(xfinmac.xarray.xc7.xcell10.qb)={vdd} v(xfinmac.xarray.xc7.xcell11.q)={vdd} v(xfinmac.xarray.xc7.xcell11.qb)=0
.ic v(xfinmac.xarray.xc7.xcell12.q)=0 v(xfinmac.xarray.xc7.xcell12.qb)={vdd} v(xfinmac.xarray.xc7.xcell13.q)={vdd} v(xfinmac.xarray.xc7.xcell13.qb)=0 v(xfinmac.xarray.xc7.xcell14.q)=0 v(xfinmac.xarray.xc7.xcell14.qb)={vdd} v(xfinmac.xarray.xc7.xcell15.q)={vdd} v(xfinmac.xarray.xc7.xcell15.qb)=0
.ic v(xfinmac.xarray.xc8.xcell0.q)={vdd} v(xfinmac.xarray.xc8.xcell0.qb)=0 v(xfinmac.xarray.xc8.xcell1.q)=0 v(xfinmac.xarray.xc8.xcell1.qb)={vdd} v(xfinmac.xarray.xc8.xcell2.q)={vdd} v(xfinmac.xarray.xc8.xcell2.qb)=0 v(xfinmac.xarray.xc8.xcell3.q)=0 v(xfinmac.xarray.xc8.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc8.xcell4.q)={vdd} v(xfinmac.xarray.xc8.xcell4.qb)=0 v(xfinmac.xarray.xc8.xcell5.q)=0 v(xfinmac.xarray.xc8.xcell5.qb)={vdd} v(xfinmac.xarray.xc8.xcell6.q)={vdd} v(xfinmac.xarray.xc8.xcell6.qb)=0 v(xfinmac.xarray.xc8.xcell7.q)=0 v(xfinmac.xarray.xc8.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc8.xcell8.q)={vdd} v(xfinmac.xarray.xc8.xcell8.qb)=0 v(xfinmac.xarray.xc8.xcell9.q)=0 v(xfinmac.xarray.xc8.xcell9.qb)={vdd} v(xfinmac.xarray.xc8.xcell10.q)={vdd} v(xfinmac.xarray.xc8.xcell10.qb)=0 v(xfinmac.xarray.xc8.xcell11.q)=0 v(xfinmac.xarray.xc8.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc8.xcell12.q)={vdd} v(xfinmac.xarray.xc8.xcell12.qb)=0 v(xfinmac.xarray.xc8.xcell13.q)=0 v(xfinmac.xarray.xc8.xcell13.qb)={vdd} v(xfinmac.xarray.xc8.xcell14.q)={vdd} v(xfinmac.xarray.xc8.xcell14.qb)=0 v(xfinmac.xarray.xc8.xcell15.q)=0 v(xfinmac.xarray.xc8.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc9.xcell0.q)=0 v(xfinmac.xarray.xc9.xcell0.qb)={vdd} v(xfinmac.xarray.xc9.xcell1.q)={vdd} v(xfinmac.xarray.xc9.xcell1.qb)=0 v(xfinmac.xarray.xc9.xcell2.q)=0 v(xfinmac.xarray.xc9.xcell2.qb)={vdd} v(xfinmac.xarray.xc9.xcell3.q)={vdd} v(xfinmac.xarray.xc9.xcell3.qb)=0
.ic v(xfinmac.xarray.xc9.xcell4.q)=0 v(xfinmac.xarray.xc9.xcell4.qb)={vdd} v(xfinmac.xarray.xc9.xcell5.q)={vdd} v(xfinmac.xarray.xc9.xcell5.qb)=0 v(xfinmac.xarray.xc9.xcell6.q)=0 v(xfinmac.xarray.xc9.xcell6.qb)={vdd} v(xfinmac.xarray.xc9.xcell7.q)={vdd} v(xfinmac.xarray.xc9.xcell7.qb)=0
.ic v(xfinmac.xarray.xc9.xcell8.q)=0 v(xfinmac.xarray.xc9.xcell8.qb)={vdd} v(xfinmac.xarray.xc9.xcell9.q)={vdd} v(xfinmac.xarray.xc9.xcell9.qb)=0 v(xfinmac.xarray.xc9.xcell10.q)=0 v(xfinmac.xarray.xc9.xcell10.qb)={vdd} v(xfinmac.xarray.xc9.xcell11.q)={vdd} v(xfinmac.xarray.xc9.xcell11.qb)=0
.ic v(xfinmac.xarray.xc9.xcell12.q)=0 v(xfinmac.xarray.xc9.xcell12.qb)={vdd} v(xfinmac.xarray.xc9.xcell13.q)={vdd} v(xfinmac.xarray.xc9.xcell13.qb)=0 v(xfinmac.xarray.xc9.xcell14.q)=0 v(xfinmac.xarray.xc9.xcell14.qb)={vdd} v(xfinmac.xarray.xc9.xcell15.q)={vdd} v(xfinmac.xarray.xc9.xcell15.qb)=0
.ic v(xfinmac.xarray.xc10.xcell0.q)={vdd} v(xfinmac.xarray.xc10.xcell0.qb)=0 v(xfinmac.xarray.xc10.xcell1.q)=0 v(xfinmac.xarray.xc10.xcell1.qb)={vdd} v(xfinmac.xarray.xc10.xcell2.q)={vdd} v(xfinmac.xarray.xc10.xcell2.qb)=0 v(xfinmac.xarray.xc10.xcell3.q)=0 v(xfinmac.xarray.xc10.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc10.xcell4.q)={vdd} v(xfinmac.xarray.xc10.xcell4.qb)=0 v(xfinmac.xarray.xc10.xcell5.q)=0 v(xfinmac.xarray.xc10.xcell5.qb)={vdd} v(xfinmac.xarray.xc10.xcell6.q)={vdd} v(xfinmac.xarray.xc10.xcell6.qb)=0 v(xfinmac.xarray.xc10.xcell7.q)=0 v(xfinmac.xarray.xc10.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc10.xcell8.q)={vdd} v(xfinmac.xarray.xc10.xcell8.qb)=0 v(xfinmac.xarray.xc10.xcell9.q)=0 v(xfinmac.xarray.xc10.xcell9.qb)={vdd} v(xfinmac.xarray.xc10.xcell10.q)={vdd} v(xfinmac.xarray.xc10.xcell10.qb)=0 v(xfinmac.xarray.xc10.xcell11.q)=0 v(xfinmac.xarray.xc10.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc10.xcell12.q)={vdd} v(xfinmac.xarray.xc10.xcell12.qb)=0 v(xfinmac.xarray.xc10.xcell13.q)=0 v(xfinmac.xarray.xc10.xcell13.qb)={vdd} v(xfinmac.xarray.xc10.xcell14.q)={vdd} v(xfinmac.xarray.xc10.xcell14.qb)=0 v(xfinmac.xarray.xc10.xcell15.q)=0 v(xfinmac.xarray.xc10.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc11.xcell0.q)=0 v(xfinmac.xarray.xc11.xcell0.qb)={vdd} v(xfinmac.xarray.xc11.xcell1.q)={vdd} v(xfinmac.xarray.xc11.xcell1.qb)=0 v(xfinmac.xarray.xc11.xcell2.q)=0 v(xfinmac.xarray.xc11.xcell2.qb)={vdd} v(xfinmac.xarray.xc11.xcell3.q)={vdd} v(xfinmac.xarray.xc11.xcell3.qb)=0
.ic v(xfinmac.xarray.xc11.xcell4.q)=0 v(xfinmac.xarray.xc11.xcell4.qb)={vdd} v(xfinmac.xarray.xc11.xcell5.q)={vdd} v(xfinmac.xarray.xc11.xcell5.qb)=0 v(xfinmac.xarray.xc11.xcell6.q)=0 v(xfinmac.xarray.xc11.xcell6.qb)={vdd} v(xfinmac.xarray.xc11.xcell7.q)={vdd} v(xfinmac.xarray.xc11.xcell7.qb)=0
.ic v(xfinmac.xarray.xc11.xcell8.q)=0 v(xfinmac.xarray.xc11.xcell8.qb)={vdd} v(xfinmac.xarray.xc11.xcell9.q)={vdd} v(xfinmac.xarray.xc11.xcell9.qb)=0 v(xfinmac.xarray.xc11.xcell10.q)=0 v(xfinmac.xarray.xc11.xcell10.qb)={vdd} v(xfinmac.xarray.xc11.xcell11.q)={vdd} v(xfinmac.xarray.xc11.xcell11.qb)=0
.ic v(xfinmac.xarray.xc11.xcell12.q)=0 v(xfinmac.xarray.xc11.xcell12.qb)={vdd} v(xfinmac.xarray.xc11.xcell13.q)={vdd} v(xfinmac.xarray.xc11.xcell13.qb)=0 v(xfinmac.xarray.xc11.xcell14.q)=0 v(xfinmac.xarray.xc11.xcell14.qb)={vdd} v(xfinmac.xarray.xc11.xcell15.q)={vdd} v(xfinmac.xarray.xc11.xcell15.qb)=0
.ic v(xfinmac.xarray.xc12.xcell0.q)={vdd} v(xfinmac.xarray.xc12.xcell0.qb)=0 v(xfinmac.xarray.xc12.xcell1.q)=0 v(xfinmac.xarray.xc12.xcell1.qb)={vdd} v(xfinmac.xarray.xc12.xcell2.q)={vdd} v(xfinmac.xarray.xc12.xcell2.qb)=0 v(xfinmac.xarray.xc12.xcell3.q)=0 v(xfinmac.xarray.xc12.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc12.xcell4.q)={vdd} v(xfinmac.xarray.xc12.xcell4.qb)=0 v(xfinmac.xarray.xc12.xcell5.q)=0 v(xfinmac.xarray.xc12.xcell5.qb)={vdd} v(xfinmac.xarray.xc12.xcell6.q)={vdd} v(xfinmac.xarray.xc12.xcell6.qb)=0 v(xfinmac.xarray.xc12.xcell7.q)=0 v(xfinmac.xarray.xc12.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc12.xcell8.q)={vdd} v(xfinmac.xarray.xc12.xcell8.qb)=0 v(xfinmac.xarray.xc12.xcell9.q)=0 v(xfinmac.xarray.xc12.xcell9.qb)={vdd} v(xfinmac.xarray.xc12.xcell10.q)={vdd} v(xfinmac.xarray.xc12.xcell10.qb)=0 v(xfinmac.xarray.xc12.xcell11.q)=0 v(xfinmac.xarray.xc12.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc12.xcell12.q)={vdd} v(xfinmac.xarray.xc12.xcell12.qb)=0 v(xfinmac.xarray.xc12.xcell13.q)=0 v(xfinmac.xarray.xc12.xcell13.qb)={vdd} v(xfinmac.xarray.xc12.xcell14.q)={vdd} v(xfinmac.xarray.xc12.xcell14.qb)=0 v(xfinmac.xarray.xc12.xcell15.q)=0 v(xfinmac.xarray.xc12.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc13.xcell0.q)=0 v(xfinmac.xarray.xc13.xcell0.qb)={vdd} v(xfinmac.xarray.xc13.xcell1.q)={vdd} v(xfinmac.xarray.xc13.xcell1.qb)=0 v(xfinmac.xarray.xc13.xcell2.q)=0 v(xfinmac.xarray.xc13.xcell2.qb)={vdd} v(xfinmac.xarray.xc13.xcell3.q)={vdd} v(xfinmac.xarray.xc13.xcell3.qb)=0
.ic v(xfinmac.xarray.xc13.xcell4.q)=0 v(xfinmac.xarray.xc13.xcell4.qb)={vdd} v(xfinmac.xarray.xc13.xcell5.q)={vdd} v(xfinmac.xarray.xc13.xcell5.qb)=0 v(xfinmac.xarray.xc13.xcell6.q)=0 v(xfinmac.xarray.xc13.xcell6.qb)={vdd} v(xfinmac.xarray.xc13.xcell7.q)={vdd} v(xfinmac.xarray.xc13.xcell7.qb)=0
.ic v(xfinmac.xarray.xc13.xcell8.q)=0 v(xfinmac.xarray.xc13.xcell8.qb)={vdd} v(xfinmac.xarray.xc13.xcell9.q)={vdd} v(xfinmac.xarray.xc13.xcell9.qb)=0 v(xfinmac.xarray.xc13.xcell10.q)=0 v(xfinmac.xarray.xc13.xcell10.qb)={vdd} v(xfinmac.xarray.xc13.xcell11.q)={vdd} v(xfinmac.xarray.xc13.xcell11.qb)=0
.ic v(xfinmac.xarray.xc13.xcell12.q)=0 v(xfinmac.xarray.xc13.xcell12.qb)={vdd} v(xfinmac.xarray.xc13.xcell13.q)={vdd} v(xfinmac.xarray.xc13.xcell13.qb)=0 v(xfinmac.xarray.xc13.xcell14.q)=0 v(xfinmac.xarray.xc13.xcell14.qb)={vdd} v(xfinmac.xarray.xc13.xcell15.q)={vdd} v(xfinmac.xarray.xc13.xcell15.qb)=0
.ic v(xfinmac.xarray.xc14.xcell0.q)={vdd} v(xfinmac.xarray.xc14.xcell0.qb)=0 v(xfinmac.xarray.xc14.xcell1.q)=0 v(xfinmac.xarray.xc14.xcell1.qb)={vdd} v(xfinmac.xarray.xc14.xcell2.q)={vdd} v(xfinmac.xarray.xc14.xcell2.qb)=0 v(xfinmac.xarray.xc14.xcell3.q)=0 v(xfinmac.xarray.xc14.xcell3.qb)={vdd}
.ic v(xfinmac.xarray.xc14.xcell4.q)={vdd} v(xfinmac.xarray.xc14.xcell4.qb)=0 v(xfinmac.xarray.xc14.xcell5.q)=0 v(xfinmac.xarray.xc14.xcell5.qb)={vdd} v(xfinmac.xarray.xc14.xcell6.q)={vdd} v(xfinmac.xarray.xc14.xcell6.qb)=0 v(xfinmac.xarray.xc14.xcell7.q)=0 v(xfinmac.xarray.xc14.xcell7.qb)={vdd}
.ic v(xfinmac.xarray.xc14.xcell8.q)={vdd} v(xfinmac.xarray.xc14.xcell8.qb)=0 v(xfinmac.xarray.xc14.xcell9.q)=0 v(xfinmac.xarray.xc14.xcell9.qb)={vdd} v(xfinmac.xarray.xc14.xcell10.q)={vdd} v(xfinmac.xarray.xc14.xcell10.qb)=0 v(xfinmac.xarray.xc14.xcell11.q)=0 v(xfinmac.xarray.xc14.xcell11.qb)={vdd}
.ic v(xfinmac.xarray.xc14.xcell12.q)={vdd} v(xfinmac.xarray.xc14.xcell12.qb)=0 v(xfinmac.xarray.xc14.xcell13.q)=0 v(xfinmac.xarray.xc14.xcell13.qb)={vdd} v(xfinmac.xarray.xc14.xcell14.q)={vdd} v(xfinmac.xarray.xc14.xcell14.qb)=0 v(xfinmac.xarray.xc14.xcell15.q)=0 v(xfinmac.xarray.xc14.xcell15.qb)={vdd}
.ic v(xfinmac.xarray.xc15.xcell0.q)=0 v(xfinmac.xarray.xc15.xcell0.qb)={vdd} v(xfinmac.xarray.xc15.xcell1.q)={vdd} v(xfinmac.xarray.xc15.xcell1.qb)=0 v(xfinmac.xarray.xc15.xcell2.q)=0 v(xfinmac.xarray.xc15.xcell2.qb)={vdd} v(xfinmac.xarray.xc15.xcell3.q)={vdd} v(xfinmac.xarray.xc15.xcell3.qb)=0
.ic v(xfinmac.xarray.xc15.xcell4.q)=0 v(xfinmac.xarray.xc15.xcell4.qb)={vdd} v(xfinmac.xarray.xc15.xcell5.q)={vdd} v(xfinmac.xarray.xc15.xcell5.qb)=0 v(xfinmac.xarray.xc15.xcell6.q)=0 v(xfinmac.xarray.xc15.xcell6.qb)={vdd} v(xfinmac.xarray.xc15.xcell7.q)={vdd} v(xfinmac.xarray.xc15.xcell7.qb)=0
.ic v(xfinmac.xarray.xc15.xcell8.q)=0 v(xfinmac.xarray.xc15.xcell8.qb)={vdd} v(xfinmac.xarray.xc15.xcell9.q)={vdd} v(xfinmac.xarray.xc15.xcell9.qb)=0 v(xfinmac.xarray.xc15.xcell10.q)=0 v(xfinmac.xarray.xc15.xcell10.qb)={vdd} v(xfinmac.xarray.xc15.xcell11.q)={vdd} v(xfinmac.xarray.xc15.xcell11.qb)=0
.ic v(xfinmac.xarray.xc15.xcell12.q)=0 v(xfinmac.xarray.xc15.xcell12.qb)={vdd} v(xfinmac.xarray.xc15.xcell13.q)={vdd} v(xfinmac.xarray.xc15.xcell13.qb)=0 v(xfinmac.xarray.xc15.xcell14.q)=0 v(xfinmac.xarray.xc15.xcell14.qb)={vdd} v(xfinmac.xarray.xc15.xcell15.q)={vdd} v(xfinmac.xarray.xc15.xcell15.qb)=0

* The clock stops at 35 ns. The current has settled within 0.1 % by 200 ns at ff.
.tran 2n 300n

.control
set num_threads=1
save v(EN) v(xfinmac.xctrl.enq) i(VDD) i(VSEQ)
run

* power-down reached
* A macro that is still enabled gives no figure, so the row cannot pass on a wrong state.
meas tran enable find v(EN) at=299n > /dev/null
meas tran enabled find v(xfinmac.xctrl.enq) at=299n > /dev/null
if enable gt 0.1 or enabled gt 0.1
  echo "EN or ctrl's registered EN is still high"
else
  meas tran early avg i(VDD) from=200n to=250n > /dev/null
  meas tran late avg i(VDD) from=250n to=300n > /dev/null
  meas tran sequencer avg i(VSEQ) from=200n to=300n > /dev/null
  let seq_ua = -sequencer * 1e6
  let idd_ua = -(early + late) / 2 * 1e6 + seq_ua
  let drift_pct = 100 * (late - early) / early
  echo "idd_ua = $&idd_ua"
  echo "seq_ua = $&seq_ua"
  echo "drift_pct = $&drift_pct"
end
.endc

.end
