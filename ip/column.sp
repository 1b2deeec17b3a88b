* column
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 D WEN NGND BST PREB RBL VDD VSS

* cells
Xcell0 WWL0 RWL0 wbl wblb RBL VDD VSS bitcell
Xcell1 WWL1 RWL1 wbl wblb RBL VDD VSS bitcell
Xcell2 WWL2 RWL2 wbl wblb RBL VDD VSS bitcell
Xcell3 WWL3 RWL3 wbl wblb RBL VDD VSS bitcell
Xcell4 WWL4 RWL4 wbl wblb RBL VDD VSS bitcell
Xcell5 WWL5 RWL5 wbl wblb RBL VDD VSS bitcell
Xcell6 WWL6 RWL6 wbl wblb RBL VDD VSS bitcell
Xcell7 WWL7 RWL7 wbl wblb RBL VDD VSS bitcell
Xcell8 WWL8 RWL8 wbl wblb RBL VDD VSS bitcell
Xcell9 WWL9 RWL9 wbl wblb RBL VDD VSS bitcell
Xcell10 WWL10 RWL10 wbl wblb RBL VDD VSS bitcell
Xcell11 WWL11 RWL11 wbl wblb RBL VDD VSS bitcell
Xcell12 WWL12 RWL12 wbl wblb RBL VDD VSS bitcell
Xcell13 WWL13 RWL13 wbl wblb RBL VDD VSS bitcell
Xcell14 WWL14 RWL14 wbl wblb RBL VDD VSS bitcell
Xcell15 WWL15 RWL15 wbl wblb RBL VDD VSS bitcell

* write driver and read precharge
Xwrite D WEN NGND BST wbl wblb VDD VSS nbl
Xprecharge PREB RBL VDD precharge

.ends column
