* comparator: static preamp, StrongARM latch, held output

.subckt preamp INP INN VBN OUTP OUTN VDD VSS
* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ 2 um2 for offset, wide for weak inversion
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ matches XM1

* tail
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=2u $ copy of the bias diode, 4 uA

* loads
XR1 VDD OUTN VSS rppd w=0.5u l=180u b=0 $ about 94 kOhm, gain near 4
XR2 VDD OUTP VSS rppd w=0.5u l=180u b=0 $ matches XR1
.ends preamp

.subckt comparator INP INN STB VBN OUT VDD VSS
XPRE INP INN VBN PREP PREN VDD VSS preamp

* latch input and tail
XM1 DIFA PREP COMMON VSS sg13_lv_nmos w=1.5u l=0.17u $ 0.26 um2, offset divided by the preamp gain
XM2 DIFB PREN COMMON VSS sg13_lv_nmos w=1.5u l=0.17u $ matches XM1
XM3 COMMON STB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ strobe tail

* regeneration
XM4 LATA LATB DIFA VSS sg13_lv_nmos w=0.5u l=0.13u
XM5 LATB LATA DIFB VSS sg13_lv_nmos w=0.5u l=0.13u
XM6 LATA LATB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM7 LATB LATA VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* reset while STB is low
XM8 LATA STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM9 LATB STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM10 DIFA STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM11 DIFB STB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* Kick cancel. XM1 and XM2 draw their channel charge from the preamp outputs as
* COMMON falls, and that step reaches INN through the preamp's gate-drain overlap.
* The dummies give the same charge back when KICK rises. XR3 delays KICK so that
* the return lines up with the draw rather than with the STB edge.
XR3 STB KICK VSS rppd w=0.5u l=20u b=0 $ about 5 kOhm, 30 ps into the dummies
XM12 KICK PREP KICK VSS sg13_lv_nmos w=1.5u l=0.17u $ copy of XM1
XM13 KICK PREN KICK VSS sg13_lv_nmos w=1.5u l=0.17u $ copy of XM2

* Both latch nodes see the same inverter, so the previous output state puts no
* load imbalance on the decision.
XM14 SETA LATA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM15 SETA LATA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM16 SETB LATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM17 SETB LATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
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
