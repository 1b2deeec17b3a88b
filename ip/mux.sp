* mux (placeholder port list, body to come)
.subckt mux IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 S0 S1 S2 OUT VDD VSS
.ends mux
