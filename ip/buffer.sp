* buffer
* VFB is the inverting input, kept apart from VOUT so that a testbench can break the loop
.subckt buffer_amplifier VIN VFB VOUT EN VBN VDD VSS

* enable inverter
XMI1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* bias reference
XMB1 REF ENB VDD VDD sg13_lv_pmos w=2u l=0.13u $ switch, drop under 5 mV
XRB1 REF RB1 VSS rppd w=0.5u l=22.6u b=0 $ four segments of 11.6 kohm
XRB2 RB1 RB2 VSS rppd w=0.5u l=22.6u b=0
XRB3 RB2 RB3 VSS rppd w=0.5u l=22.6u b=0
XRB4 RB3 VBN VSS rppd w=0.5u l=22.6u b=0
* Four preamp tail units at about 4 uA each, so VBN charges its thirty tail gates quickly.
XMB2 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=4 $ fingers equal a preamp tail
XMB3 VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ VBN clamp in power-down

* fold source bias
* In power-down the diode is opened and VBP is held at VSS, so the fold
* sources wake up strong and VBP settles from below instead of slewing down
* from VDD on 4 uA.
XMB4 VBP VBN VSS VSS sg13_lv_nmos w=1u l=2u $ one unit, 4 uA
XMB8 VBPS ENB VDD VDD sg13_lv_pmos w=2u l=0.13u $ diode switch, drop under 5 mV
XMB5 VBP VBP VBPS VDD sg13_lv_pmos w=4u l=2u $ half a fold source
XMB9 VBP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fold source gate clamp

* cascode bias, cascodes off in power-down
XMB6 VBC VBN VSS VSS sg13_lv_nmos w=1u l=2u $ one unit, 4 uA
XMB7 VBC VBC VDD VDD sg13_lv_pmos w=1u l=2u $ about 0.27 V more than a cascode
XMB10 VBC EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* input pair
XMT TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=2 $ two units, 8 uA
XM1 F1 VFB TAIL VSS sg13_lv_nmos w=20u l=1.5u ng=4 $ 30 um2 for offset, weak inversion for headroom
XM2 F2 VIN TAIL VSS sg13_lv_nmos w=20u l=1.5u ng=4

* folded cascode
XMP1 F1 VBP VDD VDD sg13_lv_pmos w=8u l=2u $ 8 uA, long for offset
XMP2 F2 VBP VDD VDD sg13_lv_pmos w=8u l=2u
XMC1 D1 VBC F1 VDD sg13_lv_pmos w=4u l=0.5u $ 4 uA
XMC2 D2 VBC F2 VDD sg13_lv_pmos w=4u l=0.5u
* The mirror and the output device share a current density, so D2 sits at the
* mirror's voltage over corners and the first stage needs no swing to carry
* the ladder current. The mirror's pole must stay well above the unity-gain
* frequency, because its pole-zero pair otherwise leaves a slow tail on the wake-up.
XM7 D1 D1 VSS VSS sg13_lv_nmos w=1u l=4u $ low gm for offset, short enough for speed
XM8 D2 D1 VSS VSS sg13_lv_nmos w=1u l=4u
XMK D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ output gate clamp

* output stage
* Sinks the ladder current, about 60 uA, so the ladder is its load.
XMO VOUT D2 FOOT VSS sg13_lv_nmos w=5u l=1u $ same current density as the mirror at 60 uA
XMF FOOT EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ foot switch, stacks with XMO in power-down

* Miller compensation
XRZ D2 CZ VSS rppd w=0.5u l=12u b=0 $ nulling resistor, about 6 kohm
XCC CZ VOUT cap_cmim w=20u l=20u $ 0.6 pF, slews VBOT at 13 mV/ns

* power-down clamp
* VBOT is held at VDD, so the ladder does not recharge through its top switch's leakage for tens of
* microseconds after power-down entry, and every wake-up starts from the same point.
XPC VOUT EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* wake-up preset
* With VBOT at VDD and D2 at ground, the first stage alone would need over 100 ns at ss, 85 C to move
* the Miller capacitor's charge. For about 15 ns after EN rises, WAKE ties D2 to VOUT and adds a diode,
* so VBOT drops to the output device's diode voltage and the loop takes over near its operating point.
* The one-shot runs from EN itself, so every node of it sits at ground in power-down and draws nothing.
XRW EN WDLY VSS rppd w=0.5u l=195u b=0 $ about 100 kohm
XCW WDLY VSS cap_cmim w=12u l=12u $ 0.22 pF, 15 ns at tt, 20 ns at ss
XPW WAKE WDLY EN VDD sg13_lv_pmos w=0.3u l=0.13u $ inverter on the EN rail
XNW WAKE WDLY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSW D2 WAKE VOUT VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, off with VDD across in power-down
XMW VOUT VOUT WS VSS sg13_lv_nmos w=2.5u l=1u $ half the output device, pulls VBOT from VDD
XSWA WS WAKE WM VSS sg13_lv_nmos w=1u l=0.13u $ stacked, leaks little in power-down
XSWB WM WAKE VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends buffer_amplifier

.subckt buffer VIN VOUT EN VBN VDD VSS
XAMP VIN VOUT VOUT EN VBN VDD VSS buffer_amplifier
.ends buffer
