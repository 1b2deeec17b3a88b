* bitcell
.subckt bitcell WWL RWL WBL WBLB RBL RVSS VDD VSS

* storage latch
* minimum pull-up, so the access device wins a write by a wide margin
XMPU q qb VDD VDD sg13_lv_pmos w=0.15u l=0.18u $ narrow and long, weak for writes and low leakage
XMPUB qb q VDD VDD sg13_lv_pmos w=0.15u l=0.18u $ narrow and long, weak for writes and low leakage
XMPD q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ hold margin, no read through WBL
XMPDB qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ hold margin, no read through WBL

* write access
XMAX WBL WWL q VSS sg13_lv_nmos w=0.3u l=0.13u $ twice the pull-up drive
XMAXB WBLB WWL qb VSS sg13_lv_nmos w=0.3u l=0.13u $ twice the pull-up drive

* read stack
XMRA RBL RWL read VSS sg13_lv_nmos w=0.3u l=0.13u $ fast switch, RBL side
* The read device returns to the column's read ground, which sits at VDD in power-down, so a
* stored one leaves no channel under its gate there (6.5 nA of gate current at ff, 85 C).
XMRD read q RVSS VSS sg13_lv_nmos w=0.4u l=3u $ long device for 3 % current matching

.ends bitcell
