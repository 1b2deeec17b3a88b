* rblload: copy of the selected column path, for the replica and the timing bitline
.subckt rblload NODE PREB VBN VWL OFF VDD VSS

* idle cells
* Eight, not sixteen. The timing bitline adds its eight stacks and so carries a
* column's sixteen access drains. The replica adds seven stacks and its sample
* switch, whose drains put about 2 fF (0.45 %) more on the replica node than a
* column path carries. The idle cells hold a zero, which loads the node alike
* and leaks far less in power-down.
XA1 NODE VSS IDLE1 VSS sg13_lv_nmos w=0.3u l=0.13u $ bitcell access device
XR1 IDLE1 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u $ bitcell read device
XA2 NODE VSS IDLE2 VSS sg13_lv_nmos w=0.3u l=0.13u
XR2 IDLE2 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u
XA3 NODE VSS IDLE3 VSS sg13_lv_nmos w=0.3u l=0.13u
XR3 IDLE3 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u
XA4 NODE VSS IDLE4 VSS sg13_lv_nmos w=0.3u l=0.13u
XR4 IDLE4 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u
XA5 NODE VSS IDLE5 VSS sg13_lv_nmos w=0.3u l=0.13u
XR5 IDLE5 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u
XA6 NODE VSS IDLE6 VSS sg13_lv_nmos w=0.3u l=0.13u
XR6 IDLE6 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u
XA7 NODE VSS IDLE7 VSS sg13_lv_nmos w=0.3u l=0.13u
XR7 IDLE7 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u
XA8 NODE VSS IDLE8 VSS sg13_lv_nmos w=0.3u l=0.13u
XR8 IDLE8 VSS VSS VSS sg13_lv_nmos w=0.4u l=3u

* bitline precharge and wire
XPRE PREB NODE VDD precharge
Cwire_rbl NODE VSS 12.7f $ the drawn column's RBL wiring, extracted

* mux on input 0
XMUX NODE VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS OFF CONV VWL VDD VSS mux

* converter input
XPREC PREB CONV VDD precharge
* trimdac load: its three weight devices, held off as the trimdac holds them outside the window, without the
* enable logic, which would leak about 10 nA in power-down and switches nothing here
XTW0 CONV VSS VSS VSS sg13_lv_nmos w=0.15u l=11u $ as the trimdac's bit 0
XTW1 CONV VSS VSS VSS sg13_lv_nmos w=0.15u l=5.5u $ as the trimdac's bit 1
XTW2 CONV VSS VSS VSS sg13_lv_nmos w=0.2u l=3.5u $ as the trimdac's bit 2
Cwire_conv CONV VSS 15f $ mux to seven comparators, about 80 um of metal2

* preamp inputs
* Their tail switches take ON, the complement of OFF, full swing. It rises a cycle before the first window,
* so the inverter is weak and long, for the least leakage in power-down.
XONN ON OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XONP ON OFF VDD VDD sg13_lv_pmos w=0.3u l=1u $ about 7 ns into the eight switch gates
XP1 COPY1 CONV VBN ON P1 N1 VDD VSS preamp
XP2 COPY2 CONV VBN ON P2 N2 VDD VSS preamp
XP3 COPY3 CONV VBN ON P3 N3 VDD VSS preamp
XP4 COPY4 CONV VBN ON P4 N4 VDD VSS preamp
XP5 COPY5 CONV VBN ON P5 N5 VDD VSS preamp
XP6 COPY6 CONV VBN ON P6 N6 VDD VSS preamp
XP7 COPY7 CONV VBN ON P7 N7 VDD VSS preamp

* tap copies
* A preamp's input charge depends on where the input sits against its tap, so
* each copy gets its own tap, one step apart. One tail unit through seven
* segments gives steps of 80, 64 and 94 mV at tt, ss and ff, against the
* column's 77, 69 and 85 mV.
XRC1 VDD COPY1 VSS rppd w=0.5u l=37.6u b=0 $ 19.3 kohm, a step at 4 uA
XRC2 COPY1 COPY2 VSS rppd w=0.5u l=37.6u b=0
XRC3 COPY2 COPY3 VSS rppd w=0.5u l=37.6u b=0
XRC4 COPY3 COPY4 VSS rppd w=0.5u l=37.6u b=0
XRC5 COPY4 COPY5 VSS rppd w=0.5u l=37.6u b=0
XRC6 COPY5 COPY6 VSS rppd w=0.5u l=37.6u b=0
XRC7 COPY6 COPY7 VSS rppd w=0.5u l=37.6u b=0
XMC COPY7 VBN TAILC VSS sg13_lv_nmos w=1u l=2u $ one preamp tail unit, off in power-down
XMCS TAILC ON VSS VSS sg13_lv_nmos w=4u l=0.13u $ tail switch, as in the preamp
XCC1 COPY1 VSS cap_cmim w=8u l=8u $ 0.1 pF against one preamp's kick
XCC2 COPY2 VSS cap_cmim w=8u l=8u
XCC3 COPY3 VSS cap_cmim w=8u l=8u
XCC4 COPY4 VSS cap_cmim w=8u l=8u
XCC5 COPY5 VSS cap_cmim w=8u l=8u
XCC6 COPY6 VSS cap_cmim w=8u l=8u
XCC7 COPY7 VSS cap_cmim w=8u l=8u

.ends rblload
