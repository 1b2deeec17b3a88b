* trimdac (placeholder port list, body to come)
.subckt trimdac T0 T1 T2 WIN OUT VDD VSS
.ends trimdac
