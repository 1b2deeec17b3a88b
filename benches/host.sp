* host-side drivers for the benches

* pad-like output stage of the host: source resistance into two inverters
.subckt hostdrv IN OUT VDD VSS
RS IN A 1k $ source impedance of the host's wiring
CA A VSS 20f $ input pin and wire, 20 ps edges with RS
XP1 B A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 OUT B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XN2 OUT B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends hostdrv

* the host's input: a minimum inverter on each code output
.subckt hostload IN VDD VSS
XP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends hostload
