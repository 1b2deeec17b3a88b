* replica bitline with its sample and hold

* selected column path, also used by the timing bitline in ctrl
.subckt rblload NODE PREB VBN VDD VSS

* idle cells
* Eight, not sixteen: with the seven replica stacks and the sample switch the
* node carries the sixteen access drains of a column at level 7.
XA1 NODE VSS IDLE1 VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell access device
XR1 IDLE1 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u $ bitcell read device
XA2 NODE VSS IDLE2 VSS sg13_lv_nmos w=0.3u l=0.13u
XR2 IDLE2 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA3 NODE VSS IDLE3 VSS sg13_lv_nmos w=0.3u l=0.13u
XR3 IDLE3 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA4 NODE VSS IDLE4 VSS sg13_lv_nmos w=0.3u l=0.13u
XR4 IDLE4 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA5 NODE VSS IDLE5 VSS sg13_lv_nmos w=0.3u l=0.13u
XR5 IDLE5 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA6 NODE VSS IDLE6 VSS sg13_lv_nmos w=0.3u l=0.13u
XR6 IDLE6 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA7 NODE VSS IDLE7 VSS sg13_lv_nmos w=0.3u l=0.13u
XR7 IDLE7 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA8 NODE VSS IDLE8 VSS sg13_lv_nmos w=0.3u l=0.13u
XR8 IDLE8 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u

* bitline precharge and wire
XPRE PREB NODE VDD precharge
Cwire_rbl NODE VSS 10f $ the column's RBL estimate

* mux on input 0
XMUX NODE VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS CONV VDD VSS mux

* converter input
XPREC PREB CONV VDD precharge
XTRIM VSS VSS VSS VSS CONV VDD VSS trimdac
Cwire_conv CONV VSS 15f $ mux to seven comparators, about 80 um of metal2

* preamp inputs
XP1 MID CONV VBN P1 N1 VDD VSS preamp
XP2 MID CONV VBN P2 N2 VDD VSS preamp
XP3 MID CONV VBN P3 N3 VDD VSS preamp
XP4 MID CONV VBN P4 N4 VDD VSS preamp
XP5 MID CONV VBN P5 N5 VDD VSS preamp
XP6 MID CONV VBN P6 N6 VDD VSS preamp
XP7 MID CONV VBN P7 N7 VDD VSS preamp

* mid-ladder voltage
* The copies' gate charge depends on INP, so INP sits where seven copies draw
* the charge of a flash at level 7: about five steps below VDD at tt. The drop
* scales with VDD - VBN, which keeps the match within about 1 % over corners.
XRM1 VDD RM1 VSS rppd w=0.5u l=43u b=0 $ four segments, 90 kohm at 4 uA
XRM2 RM1 RM2 VSS rppd w=0.5u l=43u b=0
XRM3 RM2 RM3 VSS rppd w=0.5u l=43u b=0
XRM4 RM3 MID VSS rppd w=0.5u l=43u b=0
XMM MID VBN VSS VSS sg13_lv_nmos w=1u l=2u $ one preamp tail unit, off in power-down
XCM MID VSS cap_cmim w=14u l=14u $ 0.3 pF against the preamp kick

.ends rblload

.subckt replica PREB WIN SMP VBN VH VDD VSS

* read stacks, weight 1
XA1 RBL WIN S1 VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell access device
XR1 S1 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u $ bitcell read device
XA2 RBL WIN S2 VSS sg13_lv_nmos w=0.3u l=0.13u
XR2 S2 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA3 RBL WIN S3 VSS sg13_lv_nmos w=0.3u l=0.13u
XR3 S3 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA4 RBL WIN S4 VSS sg13_lv_nmos w=0.3u l=0.13u
XR4 S4 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA5 RBL WIN S5 VSS sg13_lv_nmos w=0.3u l=0.13u
XR5 S5 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA6 RBL WIN S6 VSS sg13_lv_nmos w=0.3u l=0.13u
XR6 S6 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u
XA7 RBL WIN S7 VSS sg13_lv_nmos w=0.3u l=0.13u
XR7 S7 VDD VSS VSS sg13_lv_nmos w=0.4u l=3u

* column load
XLOAD RBL PREB VBN VDD VSS rblload

* sample clock
XI1 SMPB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2 SMPB SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* sample switch
XSN RBL SMP VH VSS sg13_lv_nmos w=0.3u l=0.13u $ small, its drains load the replica
XSP RBL SMPB VH VDD sg13_lv_pmos w=0.3u l=0.13u
* Half-size dummies on the hold side, clocked in antiphase, take back the
* channel charge the switch leaves on VH when it opens.
XDN VH SMPB VH VSS sg13_lv_nmos w=0.15u l=0.13u $ half of XSN
XDP VH SMP VH VDD sg13_lv_pmos w=0.15u l=0.13u $ half of XSP

* hold capacitor
XCH VH VSS cap_cmim w=8u l=8u $ 96 fF, set against the replica load

.ends replica
