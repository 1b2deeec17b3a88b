* flash: seven comparators and the ones counter
.subckt flash IN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT STB VBN Q0 Q1 Q2 VDD VSS

* Comparator j fires when IN is below tap j, so the count of fired comparators is the code.
XC1 TAP1 IN STB VBN T1 VDD VSS comparator
XC2 TAP2 IN STB VBN T2 VDD VSS comparator
XC3 TAP3 IN STB VBN T3 VDD VSS comparator
XC4 TAP4 IN STB VBN T4 VDD VSS comparator
XC5 TAP5 IN STB VBN T5 VDD VSS comparator
XC6 TAP6 IN STB VBN T6 VDD VSS comparator
XC7 VBOT IN STB VBN T7 VDD VSS comparator

XENC T1 T2 T3 T4 T5 T6 T7 Q0 Q1 Q2 VDD VSS encoder
.ends flash
