* mux
.subckt mux IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 S0 S1 S2 OFF OUT VWL VDD VSS

* select decode
* The decode sits on VWL, the wordline drivers' gated supply, so it draws no current in
* power-down. The switches' PMOS wells stay on VDD, where both of their sides sit then.

* select complements
XMI0P S0B S0 VWL VWL sg13_lv_pmos w=0.6u l=0.13u
XMI0N S0B S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI1P S1B S1 VWL VWL sg13_lv_pmos w=0.6u l=0.13u
XMI1N S1B S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2P S2B S2 VWL VWL sg13_lv_pmos w=0.6u l=0.13u
XMI2N S2B S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* input 0
XMNA0 SELB0 S0B STACK0A VSS sg13_lv_nmos w=0.6u l=0.13u $ three in series, selects settle during precharge
XMNB0 STACK0A S1B STACK0B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC0 STACK0B S2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA0 SELB0 S0B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB0 SELB0 S1B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC0 SELB0 S2B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP0 SEL0 SELB0 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN0 SEL0 SELB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* At ss the NMOS is off above about 0.5 VDD through body effect, so the PMOS
* carries the whole range there. It gives 0.17 ns with the converter load down to
* 0.65 VDD at ss, but near 0.55 VDD it is in weak inversion and the time constant
* grows to about 1.1 ns.
XMSN0 IN0 SEL0 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ helps at the bottom at tt and ff
XMSP0 IN0 SELB0 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12 $ 0.17 ns down to 0.65 VDD at ss

* input 1
XMNA1 SELB1 S0 STACK1A VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB1 STACK1A S1B STACK1B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC1 STACK1B S2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA1 SELB1 S0 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB1 SELB1 S1B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC1 SELB1 S2B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP1 SEL1 SELB1 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN1 SEL1 SELB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN1 IN1 SEL1 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP1 IN1 SELB1 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12

* input 2
XMNA2 SELB2 S0B STACK2A VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB2 STACK2A S1 STACK2B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC2 STACK2B S2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA2 SELB2 S0B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB2 SELB2 S1 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC2 SELB2 S2B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP2 SEL2 SELB2 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN2 SEL2 SELB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN2 IN2 SEL2 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP2 IN2 SELB2 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12

* input 3
XMNA3 SELB3 S0 STACK3A VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB3 STACK3A S1 STACK3B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC3 STACK3B S2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA3 SELB3 S0 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB3 SELB3 S1 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC3 SELB3 S2B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP3 SEL3 SELB3 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN3 SEL3 SELB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN3 IN3 SEL3 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP3 IN3 SELB3 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12

* input 4
XMNA4 SELB4 S0B STACK4A VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB4 STACK4A S1B STACK4B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC4 STACK4B S2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA4 SELB4 S0B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB4 SELB4 S1B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC4 SELB4 S2 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP4 SEL4 SELB4 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN4 SEL4 SELB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN4 IN4 SEL4 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP4 IN4 SELB4 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12

* input 5
XMNA5 SELB5 S0 STACK5A VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB5 STACK5A S1B STACK5B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC5 STACK5B S2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA5 SELB5 S0 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB5 SELB5 S1B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC5 SELB5 S2 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP5 SEL5 SELB5 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN5 SEL5 SELB5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN5 IN5 SEL5 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP5 IN5 SELB5 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12

* input 6
XMNA6 SELB6 S0B STACK6A VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB6 STACK6A S1 STACK6B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC6 STACK6B S2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA6 SELB6 S0B VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB6 SELB6 S1 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC6 SELB6 S2 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP6 SEL6 SELB6 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN6 SEL6 SELB6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN6 IN6 SEL6 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP6 IN6 SELB6 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12

* input 7
XMNA7 SELB7 S0 STACK7A VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB7 STACK7A S1 STACK7B VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC7 STACK7B S2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA7 SELB7 S0 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPB7 SELB7 S1 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMPC7 SELB7 S2 VWL VWL sg13_lv_pmos w=0.5u l=0.13u
XMIP7 SEL7 SELB7 VWL VWL sg13_lv_pmos w=1u l=0.13u
XMIN7 SEL7 SELB7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN7 IN7 SEL7 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP7 IN7 SELB7 OUT VDD sg13_lv_pmos w=24u l=0.13u ng=12

* select clamps, hold the switches' NMOS off while the decode is unpowered
XMCL0 SEL0 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCL1 SEL1 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCL2 SEL2 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCL3 SEL3 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCL4 SEL4 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCL5 SEL5 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCL6 SEL6 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCL7 SEL7 OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* converter input capacitor
* It sets the converter-input load with the switches, the trimdac and the preamp gates,
* slows each row's step and divides the comparators' kick. The value will be tuned from
* the slice, and the replica and the timing bitline copy it through their own mux.
XCIN OUT VSS cap_cmim w=8.2u l=8.2u $ 100 fF to start
.ends mux
