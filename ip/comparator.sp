* comparator: preamp, StrongARM latch, SR latch

.subckt preamp INP INN VBN OUTP OUTN VDD VSS
* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ 2 um2 each for offset, wide for weak inversion
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ matches XM1

* tail
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=2u $ copy of the bias diode, 4 uA

* loads
XR1 VDD OUTN VSS rppd w=0.5u l=180u b=0 $ about 94 kOhm for a gain near 4
XR2 VDD OUTP VSS rppd w=0.5u l=180u b=0 $ matches XR1
.ends preamp

.subckt comparator INP INN STB VBN OUT VDD VSS
XPRE INP INN VBN PREP PREN VDD VSS preamp

* local strobe buffer
XM22 STBN STB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ light load on the shared STB
XM23 STBN STB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM24 CLK STBN VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ tail, resets and dummies
XM25 CLK STBN VDD VDD sg13_lv_pmos w=3u l=0.13u

* latch input and tail
XM1 DIFA PREP COMMON VSS sg13_lv_nmos w=1u l=0.2u $ offset over preamp gain
XM2 DIFB PREN COMMON VSS sg13_lv_nmos w=1u l=0.2u $ matches XM1
XM3 COMMON CLK VSS VSS sg13_lv_nmos w=1u l=0.13u $ strobe tail

* regeneration
XM4 LATA LATB DIFA VSS sg13_lv_nmos w=0.5u l=0.13u $ cross pair
XM5 LATB LATA DIFB VSS sg13_lv_nmos w=0.5u l=0.13u $ cross pair
XM6 LATA LATB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ cross pair
XM7 LATB LATA VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ cross pair

* reset while STB is low
XM8 LATA CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset
XM9 LATB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset
XM10 DIFA CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset
XM11 DIFB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset

* Kick cancel. KICK rises as COMMON falls, so the dummies return to the preamp the
* channel charge that XM1 and XM2 draw. Gating by STBN keeps it off in reset.
XM30 KICK STBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor
XM31 KICK COMMON VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor
XM32 KICK COMMON NORK VDD sg13_lv_pmos w=1u l=0.13u $ nor
XM33 NORK STBN VDD VDD sg13_lv_pmos w=1u l=0.13u $ nor
XM20 KICK PREP KICK VSS sg13_lv_nmos w=1u l=0.2u $ copy of XM1 as a gate cap
XM21 KICK PREN KICK VSS sg13_lv_nmos w=1u l=0.2u $ copy of XM2

* equal loads on both latch nodes
XM12 SETA LATA VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first inverters
XM13 SETA LATA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM14 SETB LATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM15 SETB LATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM16 SNA SETA VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ second inverters
XM17 SNA SETA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM18 SNB SETB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM19 SNB SETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SR latch, holds through reset
XM26 OUT SNA VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ nand a
XM27 OUT HOLD VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ nand a
XM28 OUT SNA SRA VSS sg13_lv_nmos w=0.8u l=0.13u $ nand a
XM29 SRA HOLD VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ nand a
XM34 HOLD SNB VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand b
XM35 HOLD OUT VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ nand b
XM36 HOLD SNB SRB VSS sg13_lv_nmos w=0.4u l=0.13u $ nand b
XM37 SRB OUT VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ nand b
.ends comparator
