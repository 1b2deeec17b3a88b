* column
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 D WEN NGND BST PREB FOOT RBL RVSS VDDC VDD VSS

* cells, on a supply of their own
Xcell0 WWL0 RWL0 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell1 WWL1 RWL1 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell2 WWL2 RWL2 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell3 WWL3 RWL3 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell4 WWL4 RWL4 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell5 WWL5 RWL5 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell6 WWL6 RWL6 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell7 WWL7 RWL7 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell8 WWL8 RWL8 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell9 WWL9 RWL9 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell10 WWL10 RWL10 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell11 WWL11 RWL11 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell12 WWL12 RWL12 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell13 WWL13 RWL13 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell14 WWL14 RWL14 wbl wblb RBL RVSS VDDC VSS bitcell
Xcell15 WWL15 RWL15 wbl wblb RBL RVSS VDDC VSS bitcell

* write driver and read precharge
Xwrite D WEN NGND BST wbl wblb VDD VSS nbl
Xprecharge PREB RBL VDD precharge

* read ground
* Two minimum-length devices in series: 118 ohm at ss, so seven stacks lift RVSS by about
* 9 mV, and 7.6 nA off-current at ff, 85 C with VDD across them in power-down. A longer
* device would leak more in this kit. FOOT rises slowly from ctrl, so RVSS falls over
* several nanoseconds at wake-up and the stored ones keep their level.
XMFA RVSS FOOT fmid VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ read ground footer, upper
XMFB fmid FOOT VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ read ground footer, lower
XMFU RVSS FOOT VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds RVSS at VDD in power-down, no current there

.ends column
