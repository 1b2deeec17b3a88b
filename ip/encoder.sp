* encoder (placeholder port list, body to come)
.subckt encoder T1 T2 T3 T4 T5 T6 T7 Q0 Q1 Q2 VDD VSS
.ends encoder
