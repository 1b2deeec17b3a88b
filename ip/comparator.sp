* comparator: static preamp, StrongARM latch, held output

.subckt comparator INP INN STB VBN EN OUT VDD VSS
* EN is the preamp's tail switch: full swing, low in power-down.
XPRE INP INN VBN EN PREP PREN VDD VSS preamp

* latch input and tail
XM1 DIFA PREP COMMON VSS sg13_lv_nmos w=2u l=0.2u $ 0.4 um2, offset divided by the preamp gain
XM2 DIFB PREN COMMON VSS sg13_lv_nmos w=2u l=0.2u $ matches XM1
XM3 COMMON STB VSS VSS sg13_lv_nmos w=3u l=0.13u $ strobe tail, wide for the decision at ss

* regeneration
* The cross-coupled pairs regenerate near threshold at ss. At l=0.3u they have a lower
* threshold than at the minimum length. Their offset reaches the input divided by the
* preamp gain of about 2.2, so they are larger than the input pair.
XM4 LATA LATB DIFA VSS sg13_lv_nmos w=4u l=0.3u $ 1.2 um2 for offset
XM5 LATB LATA DIFB VSS sg13_lv_nmos w=4u l=0.3u
XM6 LATA LATB VDD VDD sg13_lv_pmos w=4u l=0.3u $ 1.2 um2 for offset
XM7 LATB LATA VDD VDD sg13_lv_pmos w=4u l=0.3u

* reset while STB is low
XM8 LATA STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM9 LATB STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM10 DIFA STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM11 DIFB STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* Kick cancel. XM1 and XM2 draw their channel charge from the preamp outputs as
* COMMON falls, and that step reaches INN through the preamp's input devices. The
* dummies give the same charge back as STB rises. They take STB directly, because a
* delay through a resistor returned the charge about 0.1 ns late, which left the
* converter input 3 mV (tt) to 7 mV (ff) low at the decision.
XM12 STB PREP STB VSS sg13_lv_nmos w=2u l=0.2u $ copy of XM1
XM13 STB PREN STB VSS sg13_lv_nmos w=2u l=0.2u $ copy of XM2

* Both latch nodes see the same inverter, so the previous output state puts no
* load imbalance on the decision.
XM14 SETA LATA VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ output path, 0.08 ns at ss
XM15 SETA LATA VDD VDD sg13_lv_pmos w=1u l=0.13u
XM16 SETB LATB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM17 SETB LATB VDD VDD sg13_lv_pmos w=1u l=0.13u
XM18 SETN SETA VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM19 SETN SETA VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* output drivers, off in reset
XM20 OUT SETN VDD VDD sg13_lv_pmos w=1u l=0.13u $ OUT high when INP wins
XM21 OUT SETB VSS VSS sg13_lv_nmos w=1u l=0.13u $ OUT low when INN wins

* keeper holds OUT through reset
XM22 KEEP OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM23 KEEP OUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM24 OUT KEEP VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ weak, overdriven by XM20 and XM21
XM25 OUT KEEP VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ weak
.ends comparator
