* preamp: static NMOS-input stage ahead of the StrongARM latch
.subckt preamp INP INN VBN EN OUTP OUTN VDD VSS
* input pair
* Every gate here loads the converter input, and the part of it that stops following
* the tail when a device turns off makes that load depend on the input level. The
* area is therefore the least that keeps the offset budget.
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=0.5u $ 3 um2, 3.2 mV pair offset
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=0.5u $ matches XM1

* tail
* A short switch under the long tail stacks it in power-down, where VBN is 0 and the tail would leak
* about 10 nA with the input pair holding its drain near VDD (ff, 85 C). Its gate is a full-swing enable:
* on VBN it was barely on at ss and starved the tail in some mismatch samples.
XM3 TAIL VBN TAILS VSS sg13_lv_nmos w=1.25u l=2u $ 1.25 bias units, 5 uA, for the active power
XM4 TAILS EN VSS VSS sg13_lv_nmos w=4u l=0.13u $ tail switch, under 1 mV in use

* loads
* After a low cycle the outputs must settle well within PRE, because they couple onto
* the floating converter input through XM2. With the whole tail in one load, XM2 must
* also stay saturated with INN at the precharge level plus its pedestal.
XR1 VDD OUTN VSS rppd w=0.5u l=75.2u b=0 $ about 38 kOhm, 0.2 V at 5 uA, gain near 2.2
XR2 VDD OUTP VSS rppd w=0.5u l=75.2u b=0 $ matches XR1
.ends preamp
