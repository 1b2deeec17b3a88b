* flash (placeholder port list, body to come)
.subckt flash IN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT STB VBN Q0 Q1 Q2 VDD VSS
.ends flash
