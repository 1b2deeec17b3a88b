* ladder
.subckt ladder ENB VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDD VSS

* top switch
* wide, so its on-resistance (25 ohm at tt) moves little over corners
XMS TOP ENB VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ 16 fingers of 5u

* segments
* The untrimmed converter input sits 24 to 49 mV above VDD by the strobe (precharge release and the
* couplings after it), so the top segment is short by about 30 mV of a step and the other six are
* longer, keeping the string's total at about 9.3 kohm. The switch takes the last 0.2u of the first.
XR1 TOP TAP1 VSS rppd w=2u l=6.36u b=0 $ 0.85 kohm, wide for matching
XR2 TAP1 TAP2 VSS rppd w=2u l=10.5u b=0 $ 1.40 kohm
XR3 TAP2 TAP3 VSS rppd w=2u l=10.5u b=0
XR4 TAP3 TAP4 VSS rppd w=2u l=10.5u b=0
XR5 TAP4 TAP5 VSS rppd w=2u l=10.5u b=0
XR6 TAP5 TAP6 VSS rppd w=2u l=10.5u b=0
XR7 TAP6 VBOT VSS rppd w=2u l=10.5u b=0

* tap decoupling
* The two comparators on a tap (one in each flash) kick it by 1.8 mV at the
* strobe with 0.75 pF. The slowest tap mode is then 5 ns at tt, and more
* capacitance would slow the ladder's charge from 0 V at wake-up.
XC1 TAP1 VSS cap_cmim w=22.3u l=22.3u $ 0.75 pF
XC2 TAP2 VSS cap_cmim w=22.3u l=22.3u
XC3 TAP3 VSS cap_cmim w=22.3u l=22.3u
XC4 TAP4 VSS cap_cmim w=22.3u l=22.3u
XC5 TAP5 VSS cap_cmim w=22.3u l=22.3u
XC6 TAP6 VSS cap_cmim w=22.3u l=22.3u
XC7 VBOT VSS cap_cmim w=22.3u l=22.3u $ also the buffer's load

.ends ladder
