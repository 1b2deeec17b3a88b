* precharge
.subckt precharge PREB OUT VDD
XMP OUT PREB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ RBL and converter input (about 600 fF together) from 0 V to 5 mV within PRE at fs
.ends precharge
