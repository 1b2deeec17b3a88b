* slice: one column of ones through mux A into flash A, with the reference, ctrl and sixteen row drivers
* nets: CLK EN WE ACT0-15 WROW3 WROWX WDATA0 TRIM0-2 from the bench's host drivers; QA0-2 out

XCTRL CLK EN WE VBN PREB WIN SMP STB WPL WEN NGND BST ENA ENAB FOOT OFF VWL VDD 0 ctrl
XWL0 ACT0 WROWX WIN WPL OFF RWL0 WWL0 VWL 0 wldrv
XWL1 ACT1 WROWX WIN WPL OFF RWL1 WWL1 VWL 0 wldrv
XWL2 ACT2 WROWX WIN WPL OFF RWL2 WWL2 VWL 0 wldrv
XWL3 ACT3 WROW3 WIN WPL OFF RWL3 WWL3 VWL 0 wldrv
XWL4 ACT4 WROWX WIN WPL OFF RWL4 WWL4 VWL 0 wldrv
XWL5 ACT5 WROWX WIN WPL OFF RWL5 WWL5 VWL 0 wldrv
XWL6 ACT6 WROWX WIN WPL OFF RWL6 WWL6 VWL 0 wldrv
XWL7 ACT7 WROWX WIN WPL OFF RWL7 WWL7 VWL 0 wldrv
XWL8 ACT8 WROWX WIN WPL OFF RWL8 WWL8 VWL 0 wldrv
XWL9 ACT9 WROWX WIN WPL OFF RWL9 WWL9 VWL 0 wldrv
XWL10 ACT10 WROWX WIN WPL OFF RWL10 WWL10 VWL 0 wldrv
XWL11 ACT11 WROWX WIN WPL OFF RWL11 WWL11 VWL 0 wldrv
XWL12 ACT12 WROWX WIN WPL OFF RWL12 WWL12 VWL 0 wldrv
XWL13 ACT13 WROWX WIN WPL OFF RWL13 WWL13 VWL 0 wldrv
XWL14 ACT14 WROWX WIN WPL OFF RWL14 WWL14 VWL 0 wldrv
XWL15 ACT15 WROWX WIN WPL OFF RWL15 WWL15 VWL 0 wldrv

* the column under test and seven idle inputs of the mux
XCOL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WDATA0 WEN NGND BST PREB FOOT RBL0 RVSS0 VDD VDD 0 column
XIDLE1 PREB RBL1 VDD precharge
XIDLE2 PREB RBL2 VDD precharge
XIDLE3 PREB RBL3 VDD precharge
XIDLE4 PREB RBL4 VDD precharge
XIDLE5 PREB RBL5 VDD precharge
XIDLE6 PREB RBL6 VDD precharge
XIDLE7 PREB RBL7 VDD precharge
* footer gates of the other fifteen columns, 48 fF each, so FOOT rises as in the macro
XFOOTLOAD FOOT 0 cap_cmim w=21.9u l=21.9u $ 0.72 pF
XMUXA RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 0 0 0 OFF VA VWL VDD 0 mux
XPREA PREB VA VDD precharge
Cwire_va VA 0 15f $ mux to seven comparators, about 80 um of metal2, as rblload carries

XWLCOPY VDD 0 WIN 0 OFF WINC WWLC VWL 0 wldrv
XTRIMA TRIM0 TRIM1 TRIM2 WINC VA VDD 0 trimdac
XFLASHA VA TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT STB VBN OFF QA0 QA1 QA2 VDD 0 flash

XREPLICA PREB WINC SMP VBN FOOT VWL OFF VH VDD 0 replica
XBUFFER VH VBOT ENA VBN VDD 0 buffer
XLADDER ENAB VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDD 0 ladder

* the host reads the codes
XLOAD0 QA0 VDD 0 hostload
XLOAD1 QA1 VDD 0 hostload
XLOAD2 QA2 VDD 0 hostload

* every cell of the column holds a one
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
