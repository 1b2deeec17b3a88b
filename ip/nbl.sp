* negative-bitline write driver
.subckt nbl D WEN NGND BST WBL WBLB VDD VSS

* data gating
XMDP db D VDD VDD sg13_lv_pmos w=0.3u l=0.18u $ long for low idle leakage
XMDN db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ logic, light load
XMAP1 setb WEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic, light load
XMAP2 setb D VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic, light load
XMAN1 setb WEN seta VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked pair, light load
XMAN2 seta D VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked pair, light load
XMBP1 clrb WEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic, light load
XMBP2 clrb db VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic, light load
XMBN1 clrb WEN clra VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked pair, light load
XMBN2 clra db VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked pair, light load
XMSP set setb VDD VDD sg13_lv_pmos w=0.4u l=0.18u $ one pull-down gate, long for low idle leakage
XMSN set setb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives one pull-down gate
XMCP clear clrb VDD VDD sg13_lv_pmos w=0.4u l=0.18u $ one pull-down gate, long for low idle leakage
XMCN clear clrb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives one pull-down gate

* bitline precharge
XMPRE WBL WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ idle restore, many ns available
XMPREB WBLB WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ idle restore, many ns available

* pull-downs to the negative node
XMPDN WBL clear neg VSS sg13_lv_nmos w=1u l=0.13u $ low WBL well before the wordline
XMPDNB WBLB set neg VSS sg13_lv_nmos w=1u l=0.13u $ low WBLB well before the wordline

* keepers
XMKP WBL WBLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, holds the high bitline
XMKPB WBLB WBL VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, holds the high bitline

* ground switch
XMGND neg NGND VSS VSS sg13_lv_nmos w=1u l=0.13u $ grounds NEG, small for low leakage in boost

* boost
* The boost edge is buffered here. Once the cell has flipped it bleeds the bitline with a time
* constant near 0.15 ns, so the undershoot follows the edge rate, not only the capacitor ratio.
XMBIP bstb BST VDD VDD sg13_lv_pmos w=0.8u l=0.18u $ first stage, long for low idle leakage
XMBIN bstb BST VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage of the local buffer
XMBOP boost bstb VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ rises with NEG grounded, no speed needed
XMBON boost bstb VSS VSS sg13_lv_nmos w=1u l=0.13u $ falling edge near 20 ps into the capacitor
* top plate on NEG, so the bottom-plate parasitic loads the buffer instead
XCB neg boost cap_cmim w=1.8u l=1.8u $ 5 fF, 0.2 of the NEG and bitline total before the cell bleeds it

.ends nbl
