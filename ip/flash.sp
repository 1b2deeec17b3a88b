* flash: seven comparators and the ones counter on a supply gated in power-down
.subckt flash IN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT STB VBN OFF Q0 Q1 Q2 VDD VSS

* supply header
* Fourteen comparators leak about 0.57 uA at ff, 85 C with their latches in reset, so the whole
* converter sits under a PMOS that opens in power-down. It is 0.5 um long, since a
* minimum-length header would leak 4.3 nA per um itself, and wide for a few mV at the
* preamps' 35 uA. The capacitor carries the latches' strobe current.
XHDR VDDF OFF VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 $ about 10 mV at 35 uA, ss
XDEC VDDF VSS cap_cmim w=18u l=18u $ 0.5 pF against the strobe's charge

* The preamps' tail switches take ON, the complement of OFF on the always-on supply, so that they are held
* fully off in power-down while VDDF floats down. It rises long before the first strobe after wake-up, so
* the inverter is weak and long, for the least leakage in power-down.
XONN ON OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XONP ON OFF VDD VDD sg13_lv_pmos w=0.3u l=1u $ a few ns into seven switch gates

* Comparator j fires when IN is below tap j, so the count of fired comparators is the code.
XC1 TAP1 IN STB VBN ON T1 VDDF VSS comparator
XC2 TAP2 IN STB VBN ON T2 VDDF VSS comparator
XC3 TAP3 IN STB VBN ON T3 VDDF VSS comparator
XC4 TAP4 IN STB VBN ON T4 VDDF VSS comparator
XC5 TAP5 IN STB VBN ON T5 VDDF VSS comparator
XC6 TAP6 IN STB VBN ON T6 VDDF VSS comparator
XC7 VBOT IN STB VBN ON T7 VDDF VSS comparator

XENC T1 T2 T3 T4 T5 T6 T7 Q0 Q1 Q2 VDDF VSS encoder

* code clamps, so the outputs are low, not floating, in power-down
XMQ0 Q0 OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ1 Q1 OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ2 Q2 OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends flash
