* encoder
.subckt encoder T1 T2 T3 T4 T5 T6 T7 Q0 Q1 Q2 VDD VSS

* first three inputs
* Each adder gives inverted carry and sum, and an inverter restores each.
XNA1 ACARRYN T1 AN1 VSS sg13_lv_nmos w=0.5u l=0.13u $ mirror adder, settles in 1 ns at ss
XNA2 AN1 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA3 ACARRYN T3 AN2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNA4 AN2 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA5 AN2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA1 ACARRYN T1 AP1 VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS for equal edges
XPA2 AP1 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA3 ACARRYN T3 AP2 VDD sg13_lv_pmos w=1u l=0.13u
XPA4 AP2 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA5 AP2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA6 ASUMN ACARRYN AN3 VSS sg13_lv_nmos w=0.5u l=0.13u
XNA7 AN3 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA8 AN3 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA9 AN3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA10 ASUMN T1 AN4 VSS sg13_lv_nmos w=0.5u l=0.13u
XNA11 AN4 T2 AN5 VSS sg13_lv_nmos w=0.5u l=0.13u
XNA12 AN5 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA6 ASUMN ACARRYN AP3 VDD sg13_lv_pmos w=1u l=0.13u
XPA7 AP3 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA8 AP3 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA9 AP3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPA10 ASUMN T1 AP4 VDD sg13_lv_pmos w=1u l=0.13u
XPA11 AP4 T2 AP5 VDD sg13_lv_pmos w=1u l=0.13u
XPA12 AP5 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNAS SUMA ASUMN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives the next adder
XPAS SUMA ASUMN VDD VDD sg13_lv_pmos w=1u l=0.13u
XNAC CARRYA ACARRYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPAC CARRYA ACARRYN VDD VDD sg13_lv_pmos w=1u l=0.13u

* next three inputs
XNB1 BCARRYN T4 BN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB2 BN1 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB3 BCARRYN T6 BN2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB4 BN2 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB5 BN2 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPB1 BCARRYN T4 BP1 VDD sg13_lv_pmos w=1u l=0.13u
XPB2 BP1 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB3 BCARRYN T6 BP2 VDD sg13_lv_pmos w=1u l=0.13u
XPB4 BP2 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB5 BP2 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNB6 BSUMN BCARRYN BN3 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB7 BN3 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB8 BN3 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB9 BN3 T6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB10 BSUMN T4 BN4 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB11 BN4 T5 BN5 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB12 BN5 T6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPB6 BSUMN BCARRYN BP3 VDD sg13_lv_pmos w=1u l=0.13u
XPB7 BP3 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB8 BP3 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB9 BP3 T6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB10 BSUMN T4 BP4 VDD sg13_lv_pmos w=1u l=0.13u
XPB11 BP4 T5 BP5 VDD sg13_lv_pmos w=1u l=0.13u
XPB12 BP5 T6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNBS SUMB BSUMN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPBS SUMB BSUMN VDD VDD sg13_lv_pmos w=1u l=0.13u
XNBC CARRYB BCARRYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPBC CARRYB BCARRYN VDD VDD sg13_lv_pmos w=1u l=0.13u

* ones
XNC1 CCARRYN SUMA CN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC2 CN1 SUMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC3 CCARRYN T7 CN2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC4 CN2 SUMA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC5 CN2 SUMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC1 CCARRYN SUMA CP1 VDD sg13_lv_pmos w=1u l=0.13u
XPC2 CP1 SUMB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC3 CCARRYN T7 CP2 VDD sg13_lv_pmos w=1u l=0.13u
XPC4 CP2 SUMA VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC5 CP2 SUMB VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC6 CSUMN CCARRYN CN3 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC7 CN3 SUMA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC8 CN3 SUMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC9 CN3 T7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC10 CSUMN SUMA CN4 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC11 CN4 SUMB CN5 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC12 CN5 T7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC6 CSUMN CCARRYN CP3 VDD sg13_lv_pmos w=1u l=0.13u
XPC7 CP3 SUMA VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC8 CP3 SUMB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC9 CP3 T7 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC10 CSUMN SUMA CP4 VDD sg13_lv_pmos w=1u l=0.13u
XPC11 CP4 SUMB CP5 VDD sg13_lv_pmos w=1u l=0.13u
XPC12 CP5 T7 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNCS Q0 CSUMN VSS VSS sg13_lv_nmos w=1u l=0.13u $ host inverter and 20 fF of wire
XPCS Q0 CSUMN VDD VDD sg13_lv_pmos w=2u l=0.13u
XNCC CARRYC CCARRYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPCC CARRYC CCARRYN VDD VDD sg13_lv_pmos w=1u l=0.13u

* twos and fours
XND1 DCARRYN CARRYA DN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XND2 DN1 CARRYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XND3 DCARRYN CARRYC DN2 VSS sg13_lv_nmos w=0.5u l=0.13u
XND4 DN2 CARRYA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XND5 DN2 CARRYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD1 DCARRYN CARRYA DP1 VDD sg13_lv_pmos w=1u l=0.13u
XPD2 DP1 CARRYB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD3 DCARRYN CARRYC DP2 VDD sg13_lv_pmos w=1u l=0.13u
XPD4 DP2 CARRYA VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD5 DP2 CARRYB VDD VDD sg13_lv_pmos w=1u l=0.13u
XND6 DSUMN DCARRYN DN3 VSS sg13_lv_nmos w=0.5u l=0.13u
XND7 DN3 CARRYA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XND8 DN3 CARRYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XND9 DN3 CARRYC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XND10 DSUMN CARRYA DN4 VSS sg13_lv_nmos w=0.5u l=0.13u
XND11 DN4 CARRYB DN5 VSS sg13_lv_nmos w=0.5u l=0.13u
XND12 DN5 CARRYC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD6 DSUMN DCARRYN DP3 VDD sg13_lv_pmos w=1u l=0.13u
XPD7 DP3 CARRYA VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD8 DP3 CARRYB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD9 DP3 CARRYC VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD10 DSUMN CARRYA DP4 VDD sg13_lv_pmos w=1u l=0.13u
XPD11 DP4 CARRYB DP5 VDD sg13_lv_pmos w=1u l=0.13u
XPD12 DP5 CARRYC VDD VDD sg13_lv_pmos w=1u l=0.13u
XNDS Q1 DSUMN VSS VSS sg13_lv_nmos w=1u l=0.13u $ host inverter and 20 fF of wire
XPDS Q1 DSUMN VDD VDD sg13_lv_pmos w=2u l=0.13u
XNDC Q2 DCARRYN VSS VSS sg13_lv_nmos w=1u l=0.13u $ host inverter and 20 fF of wire
XPDC Q2 DCARRYN VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends encoder
