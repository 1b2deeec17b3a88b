* precharge
.subckt precharge PREB OUT VDD
XMP OUT PREB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 250 fF from 0 V to 5 mV in 1.2 ns at ss
.ends precharge
