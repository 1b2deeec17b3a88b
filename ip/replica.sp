* replica bitline with its sample and hold

.subckt replica PREB WIN SMP VBN FOOT VWL OFF VH VDD VSS

* read stacks, weight 1
* Bitcells whose write port holds a one. The read device's gate is then a held
* storage node, as in the column, and the window lifts it by the same coupling
* from the stack's middle node; a gate tied to VDD draws about 2 % less charge.
X1 VDD WIN VDD VSS RBL RVSS VDD VSS bitcell
X2 VDD WIN VDD VSS RBL RVSS VDD VSS bitcell
X3 VDD WIN VDD VSS RBL RVSS VDD VSS bitcell
X4 VDD WIN VDD VSS RBL RVSS VDD VSS bitcell
X5 VDD WIN VDD VSS RBL RVSS VDD VSS bitcell
X6 VDD WIN VDD VSS RBL RVSS VDD VSS bitcell
X7 VDD WIN VDD VSS RBL RVSS VDD VSS bitcell

* read ground, a copy of the column's, which carries seven stacks at level 7
XMFA RVSS FOOT FOOTM VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ as in the column
XMFB FOOTM FOOT VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ as in the column
XMFU RVSS FOOT VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as in the column

* column load
XLOAD RBL PREB VBN VWL OFF VDD VSS rblload

* sample clock
XI1 SMPB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2 SMPB SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* sample switch
* At ss, VH near 0.58 V leaves the NMOS off and the PMOS in weak inversion, so
* the PMOS is sized to share charge within SMP there. Its drains add about
* 2 fF to the replica node, 0.45 % of its load.
XSN RBL SMP VH VSS sg13_lv_nmos w=0.5u l=0.13u $ helps at the bottom at tt and ff
XSP RBL SMPB VH VDD sg13_lv_pmos w=2u l=0.13u
* Half-size dummies on the hold side, clocked in antiphase, take back the
* channel charge the switch leaves on VH when it opens.
XDN VH SMPB VH VSS sg13_lv_nmos w=0.25u l=0.13u $ half of XSN
XDP VH SMP VH VDD sg13_lv_pmos w=1u l=0.13u $ half of XSP

* hold capacitor
* A third of the replica load, so a quarter of the error is left each cycle. At
* half the load the switch can't finish sharing within SMP at ss.
XCH VH VSS cap_cmim w=10u l=10u $ 150 fF

.ends replica
