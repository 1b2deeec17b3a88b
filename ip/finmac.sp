* finmac: the whole macro, one converter on each half of the array
.subckt finmac CLK EN WE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WROW0 WROW1 WROW2 WROW3 WROW4 WROW5 WROW6 WROW7 WROW8 WROW9 WROW10 WROW11 WROW12 WROW13 WROW14 WROW15
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ CSEL0 CSEL1 CSEL2 TRIM0 TRIM1 TRIM2 QA0 QA1 QA2 QB0 QB1 QB2 VDD VDDC VDDP VDDM VDDQ VDDR VSS

* Supplies by group, tied together in use: VDD ctrl and, through its header, the wordline drivers and
* the mux decode; VDDC the cells; VDDP the columns' write drivers, precharge and read-ground pull-ups;
* VDDM the muxes' switches and the converter-input precharge; VDDQ the converters and trim; VDDR the
* replica, buffer and ladder.

* phases
XCTRL CLK EN WE VBN PREB WIN SMP STB WPL WEN NGND BST ENA ENAB FOOT OFF VWL VDD VSS ctrl

* row drivers
XWL0 ACT0 WROW0 WIN WPL OFF RWL0 WWL0 VWL VSS wldrv
XWL1 ACT1 WROW1 WIN WPL OFF RWL1 WWL1 VWL VSS wldrv
XWL2 ACT2 WROW2 WIN WPL OFF RWL2 WWL2 VWL VSS wldrv
XWL3 ACT3 WROW3 WIN WPL OFF RWL3 WWL3 VWL VSS wldrv
XWL4 ACT4 WROW4 WIN WPL OFF RWL4 WWL4 VWL VSS wldrv
XWL5 ACT5 WROW5 WIN WPL OFF RWL5 WWL5 VWL VSS wldrv
XWL6 ACT6 WROW6 WIN WPL OFF RWL6 WWL6 VWL VSS wldrv
XWL7 ACT7 WROW7 WIN WPL OFF RWL7 WWL7 VWL VSS wldrv
XWL8 ACT8 WROW8 WIN WPL OFF RWL8 WWL8 VWL VSS wldrv
XWL9 ACT9 WROW9 WIN WPL OFF RWL9 WWL9 VWL VSS wldrv
XWL10 ACT10 WROW10 WIN WPL OFF RWL10 WWL10 VWL VSS wldrv
XWL11 ACT11 WROW11 WIN WPL OFF RWL11 WWL11 VWL VSS wldrv
XWL12 ACT12 WROW12 WIN WPL OFF RWL12 WWL12 VWL VSS wldrv
XWL13 ACT13 WROW13 WIN WPL OFF RWL13 WWL13 VWL VSS wldrv
XWL14 ACT14 WROW14 WIN WPL OFF RWL14 WWL14 VWL VSS wldrv
XWL15 ACT15 WROW15 WIN WPL OFF RWL15 WWL15 VWL VSS wldrv

* array
XARRAY WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 WEN NGND BST PREB FOOT
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDDC VDDP VSS array

* column selection and converter inputs
XMUXA RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 CSEL0 CSEL1 CSEL2 OFF VA VWL VDDM VSS mux
XMUXB RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 CSEL0 CSEL1 CSEL2 OFF VB VWL VDDM VSS mux
XPREA PREB VA VDDM precharge
XPREB PREB VB VDDM precharge

* estimated wire, mux to seven comparators, about 80 um of metal2, as rblload carries
Cwire_va VA VSS 15f
Cwire_vb VB VSS 15f

* window copy for the replica and trim stacks, so they see the row drivers' edges
XWLCOPY VDD VSS WIN VSS OFF WINC WWLC VWL VSS wldrv
XTRIMA TRIM0 TRIM1 TRIM2 WINC VA VDDQ VSS trimdac
XTRIMB TRIM0 TRIM1 TRIM2 WINC VB VDDQ VSS trimdac

* converters
XFLASHA VA TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT STB VBN OFF QA0 QA1 QA2 VDDQ VSS flash
XFLASHB VB TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT STB VBN OFF QB0 QB1 QB2 VDDQ VSS flash

* reference
XREPLICA PREB WINC SMP VBN FOOT VWL OFF VH VDDR VSS replica
XBUFFER VH VBOT ENA VBN VDDR VSS buffer
XLADDER ENAB VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDDR VSS ladder
.ends finmac
