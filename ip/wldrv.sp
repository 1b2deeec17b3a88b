* wordline driver
.subckt wldrv ACT WROW WIN WPL OFF RWL WWL VDD VSS

* read wordline
XMRP1 rwlb ACT VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ sharp edge into the output stage
XMRP2 rwlb WIN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ sharp edge into the output stage
XMRN1 rwlb ACT rstack VSS sg13_lv_nmos w=1.6u l=0.13u $ stacked pair, sharp edge into the output stage
XMRN2 rstack WIN VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ stacked pair, sharp edge into the output stage
XMRPO RWL rwlb VDD VDD sg13_lv_pmos w=4.8u l=0.18u ng=2 $ 16 read gates and wire, about 25 fF, under 100 ps at ss
XMRNO RWL rwlb VSS VSS sg13_lv_nmos w=1.8u l=0.13u $ 16 read gates and wire, about 25 fF, under 100 ps at ss

* write wordline
XMWP1 wwlb WROW VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ sharp edge into the output stage
XMWP2 wwlb WPL VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ sharp edge into the output stage
XMWN1 wwlb WROW wstack VSS sg13_lv_nmos w=2u l=0.13u $ stacked pair, sharp edge into the output stage
XMWN2 wstack WPL VSS VSS sg13_lv_nmos w=2u l=0.13u $ stacked pair, sharp edge into the output stage
XMWPO WWL wwlb VDD VDD sg13_lv_pmos w=6.8u l=0.18u ng=2 $ 32 access gates and wire, about 40 fF, under 100 ps at ss
XMWNO WWL wwlb VSS VSS sg13_lv_nmos w=2.4u l=0.13u $ 32 access gates and wire, about 40 fF, under 100 ps at ss

* clamps
* The drivers' supply is gated in power-down, so the lines are held low from OFF, which
* comes from the always-on side. A floating WWL would write the row.
XMRC RWL OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, holds a line with no edge to pull
XMWC WWL OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, holds a line with no edge to pull

.ends wldrv
