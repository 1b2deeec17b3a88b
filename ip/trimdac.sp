* trimdac
.subckt trimdac T0 T1 T2 WIN OUT VDD VSS

* bit 0, weight 1/8
XMGP0A ENB0 WIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMGP0B ENB0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMGN0A ENB0 WIN GATE0 VSS sg13_lv_nmos w=0.6u l=0.13u
XMGN0B GATE0 T0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMIP0 EN0 ENB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMIN0 EN0 ENB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Each weight is one long device switched at its gate, not read devices in series
* behind an access device. A series stack draws its internal channel charge from
* OUT at every window, about 6/8 of a row step whatever its length, so the three
* bits gave equal steps. Lengths are set against one read stack over tt, ss and ff.
XMW0 OUT EN0 VSS VSS sg13_lv_nmos w=0.15u l=11u $ 1/8 of a read stack

* bit 1, weight 2/8
XMGP1A ENB1 WIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMGP1B ENB1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMGN1A ENB1 WIN GATE1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMGN1B GATE1 T1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMIP1 EN1 ENB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMIN1 EN1 ENB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMW1 OUT EN1 VSS VSS sg13_lv_nmos w=0.15u l=5.5u $ 2/8 of a read stack

* bit 2, weight 4/8
XMGP2A ENB2 WIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMGP2B ENB2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMGN2A ENB2 WIN GATE2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMGN2B GATE2 T2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMIP2 EN2 ENB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMIN2 EN2 ENB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMW2 OUT EN2 VSS VSS sg13_lv_nmos w=0.2u l=3.5u $ 4/8 of a read stack
.ends trimdac
