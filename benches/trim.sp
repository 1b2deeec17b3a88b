* trim: the slice with every input pin held by the host, stepped by finmac.trimbench
.include $ROOT/benches/host.sp
.include $ROOT/ip/flash.sp
.include $ROOT/benches/slice.sp

VDD VDD 0 {vdd}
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
VTRIM0 trim0_host 0 0
VTRIM1 trim1_host 0 0
VTRIM2 trim2_host 0 {vdd}
XDTRIM0 trim0_host TRIM0 VDD 0 hostdrv
XDTRIM1 trim1_host TRIM1 VDD 0 hostdrv
XDTRIM2 trim2_host TRIM2 VDD 0 hostdrv
VACT0 act0_host 0 0
XDACT0 act0_host ACT0 VDD 0 hostdrv
VACT1 act1_host 0 0
XDACT1 act1_host ACT1 VDD 0 hostdrv
VACT2 act2_host 0 0
XDACT2 act2_host ACT2 VDD 0 hostdrv
VACT3 act3_host 0 0
XDACT3 act3_host ACT3 VDD 0 hostdrv
VACT4 act4_host 0 0
XDACT4 act4_host ACT4 VDD 0 hostdrv
VACT5 act5_host 0 0
XDACT5 act5_host ACT5 VDD 0 hostdrv
VACT6 act6_host 0 0
XDACT6 act6_host ACT6 VDD 0 hostdrv
VACT7 act7_host 0 0
XDACT7 act7_host ACT7 VDD 0 hostdrv
VACT8 act8_host 0 0
XDACT8 act8_host ACT8 VDD 0 hostdrv
VACT9 act9_host 0 0
XDACT9 act9_host ACT9 VDD 0 hostdrv
VACT10 act10_host 0 0
XDACT10 act10_host ACT10 VDD 0 hostdrv
VACT11 act11_host 0 0
XDACT11 act11_host ACT11 VDD 0 hostdrv
VACT12 act12_host 0 0
XDACT12 act12_host ACT12 VDD 0 hostdrv
VACT13 act13_host 0 0
XDACT13 act13_host ACT13 VDD 0 hostdrv
VACT14 act14_host 0 0
XDACT14 act14_host ACT14 VDD 0 hostdrv
VACT15 act15_host 0 0
XDACT15 act15_host ACT15 VDD 0 hostdrv

.save v(qa0) v(qa1) v(qa2)
