* ctrl: cycle phases from CLK, with WIN ended by a timing bitline

* gates
.subckt ctrl_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, local loads only
.ends ctrl_inv

.subckt ctrl_buf A Y VDD VSS
XP1 M A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ first stage, light input load
XN1 M A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage, light input load
XP2 Y M VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives a block-wide phase line
XN2 Y M VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ drives a block-wide phase line
.ends ctrl_buf

.subckt ctrl_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ single pull-up per input
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ single pull-up per input
XNA Y A X VSS sg13_lv_nmos w=0.6u l=0.13u $ doubled for the series stack
XNB X B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ doubled for the series stack
.ends ctrl_nand2

.subckt ctrl_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ single pull-up per input
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ single pull-up per input
XPC Y C VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ single pull-up per input
XNA Y A X1 VSS sg13_lv_nmos w=0.9u l=0.13u $ tripled for the series stack
XNB X1 B X2 VSS sg13_lv_nmos w=0.9u l=0.13u $ tripled for the series stack
XNC X2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ tripled for the series stack
.ends ctrl_nand3

.subckt ctrl_nor2 A B Y VDD VSS
XPA X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ doubled for the series stack
XPB Y B X VDD sg13_lv_pmos w=1.2u l=0.13u $ doubled for the series stack
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ single pull-down per input
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ single pull-down per input
.ends ctrl_nor2

* positive-edge master-slave flip-flop, static
.subckt ctrl_dff D CK Q VDD VSS
XI1 CK CKB VDD VSS ctrl_inv
XI2 CKB CKI VDD VSS ctrl_inv
* master, open while CK is low
XTN1 D CKB M1 VSS sg13_lv_nmos w=0.3u l=0.13u $ transmission gate
XTP1 D CKI M1 VDD sg13_lv_pmos w=0.3u l=0.13u $ transmission gate
XI3 M1 M2 VDD VSS ctrl_inv
XI4 M2 M3 VDD VSS ctrl_inv
XTN2 M3 CKI M1 VSS sg13_lv_nmos w=0.15u l=0.13u $ weak hold path
XTP2 M3 CKB M1 VDD sg13_lv_pmos w=0.15u l=0.13u $ weak hold path
* slave, open while CK is high
XTN3 M2 CKI S1 VSS sg13_lv_nmos w=0.3u l=0.13u $ transmission gate
XTP3 M2 CKB S1 VDD sg13_lv_pmos w=0.3u l=0.13u $ transmission gate
XI5 S1 Q VDD VSS ctrl_inv
XI6 Q S3 VDD VSS ctrl_inv
XTN4 S3 CKB S1 VSS sg13_lv_nmos w=0.15u l=0.13u $ weak hold path
XTP4 S3 CKI S1 VDD sg13_lv_pmos w=0.15u l=0.13u $ weak hold path
.ends ctrl_dff

* RC delay stage; rppd and MIM track each other far better than gate delays do
.subckt ctrl_delay IN OUT VDD VSS rl=10u cw=4u
XI1 IN A VDD VSS ctrl_inv
XR A N VSS rppd w=0.5u l={rl} b=0 $ length sets the delay
XC N VSS cap_cmim w={cw} l={cw} $ about 1.5 fF/um2
XI2 N OUT VDD VSS ctrl_inv
.ends ctrl_delay

.subckt ctrl CLK EN WE VBN PREB WIN SMP STB WPL WEN NGND BST ENA ENAB FOOT OFF VWL VDD VSS

* clock input and state
XCK1 CLK CKN VDD VSS ctrl_inv
XCK2 CKN CK VDD VSS ctrl_inv
XFEN EN CK ENQ VDD VSS ctrl_dff
XFWE WE CK WEQ VDD VSS ctrl_dff
XENB ENQ ENQB VDD VSS ctrl_inv
XWN ENQ WEQ WN VDD VSS ctrl_nand2
XW WN W VDD VSS ctrl_inv

* delay line taps after the CLK rise
XD03 CK T03 VDD VSS ctrl_delay rl=4u cw=4u
XD05 T03 T05 VDD VSS ctrl_delay rl=2u cw=3u
XD15 T05 T15 VDD VSS ctrl_delay rl=18u cw=6u
XD20 T15 T20 VDD VSS ctrl_delay rl=9u cw=5u
* The wordline pulse ends at T17, so it lasts about 2 ns at ss, the corner the write is specified at.
XD17 T15 T17 VDD VSS ctrl_delay rl=2u cw=3.5u
XN17 T17 T17B VDD VSS ctrl_inv
XD21A T20 T20B VDD VSS ctrl_inv
XD21 T20 T21 VDD VSS ctrl_delay rl=2u cw=3u
XD30 T21 T30 VDD VSS ctrl_delay rl=16u cw=6u
XD33 T30 T33 VDD VSS ctrl_delay rl=4u cw=4u
XD38 T33 T38 VDD VSS ctrl_delay rl=8u cw=5u
XN30 T30 T30B VDD VSS ctrl_inv
XN33 T33 T33B VDD VSS ctrl_inv
XN38 T38 T38B VDD VSS ctrl_inv

* precharge: on from the CLK rise to T20, and always while disabled
XPRA CK T20B PREX VDD VSS ctrl_nand2
XPRC ENQ PREX PRENB VDD VSS ctrl_nand2
XPRD PRENB PREI VDD VSS ctrl_inv
XPRO PREI PREB VDD VSS ctrl_buf

* timing bitline: twelve read stacks on a copy of the selected RBL path
* WIN ends a few gate delays after the trip at VDD/2, so twelve stacks, not eight, put the
* column's span near 0.45 VDD.
XTBLOAD TBL PREB VBN VWL OFF VDD VSS rblload
XTBWL VDD VSS WIN VSS OFF TBRWL TBWWL VWL VSS wldrv
* The read gates follow ENA, a held high level like a stored one, and fall in power-down, where a
* gate at VDD would leak about 6 nA each at ff.
XTBA1 TBL TBRWL TBM1 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR1 TBM1 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA2 TBL TBRWL TBM2 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR2 TBM2 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA3 TBL TBRWL TBM3 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR3 TBM3 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA4 TBL TBRWL TBM4 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR4 TBM4 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA5 TBL TBRWL TBM5 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR5 TBM5 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA6 TBL TBRWL TBM6 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR6 TBM6 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA7 TBL TBRWL TBM7 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR7 TBM7 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA8 TBL TBRWL TBM8 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR8 TBM8 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA9 TBL TBRWL TBM9 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR9 TBM9 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA10 TBL TBRWL TBM10 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR10 TBM10 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA11 TBL TBRWL TBM11 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR11 TBM11 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
XTBA12 TBL TBRWL TBM12 VSS sg13_lv_nmos w=0.3u l=0.13u $ access device as in the bitcell
XTBR12 TBM12 ENA TBVSS VSS sg13_lv_nmos w=0.4u l=3u $ read device as in the bitcell
* The stacks return to a read ground of their own, a column footer scaled to twelve stacks,
* so the window sees the footer's drop as the column does near level 7.
XTBFA TBVSS FOOT TBFOOT VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 12/7 of the column footer
XTBFB TBFOOT FOOT VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 12/7 of the column footer
XTBFU TBVSS FOOT VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as in the column
XTRIP TBL TRIP VDD VSS ctrl_inv
XTRD TRIP TRIPD VDD VSS ctrl_delay rl=2u cw=3u

* window: from T21 until the timing bitline trips
XWNA ENQ T21 TRIPB WINN VDD VSS ctrl_nand3
XTRB TRIP TRIPB VDD VSS ctrl_inv
XWNB WINN WINI VDD VSS ctrl_inv
XWNO WINI WIN VDD VSS ctrl_buf

* sample: from just after the window until CLK falls, and held on while disabled so CH stays at VDD
XSMA TRIPD T21 CK SMPX VDD VSS ctrl_nand3
XSMB ENQ SMPX SMPN VDD VSS ctrl_nand2
XSMO SMPN SMP VDD VSS ctrl_buf

* strobe while CLK is low
XSTA ENQ CKN STBN VDD VSS ctrl_nand2
XSTB STBN STBI VDD VSS ctrl_inv
XSTO STBI STB VDD VSS ctrl_buf

* write phases
XWEA W T03 T38B WENN VDD VSS ctrl_nand3
XWEB WENN WENI VDD VSS ctrl_inv
XWEO WENI WEN VDD VSS ctrl_buf
XWPA W T05 T17B WPLN VDD VSS ctrl_nand3
XWPB WPLN WPLI VDD VSS ctrl_inv
XWPO WPLI WPL VDD VSS ctrl_buf
XNGA W T15 T33B NGNDI VDD VSS ctrl_nand3
* NGND is taken low while OFF is high, so the column's ground switches have no channel under a gate at
* VDD in power-down (about 3.5 nA a column at ff, 85 C). The NAND stands where the buffer's first
* inverter stood, so the write timing is kept.
XNGB NGNDI OFFB NGNDM VDD VSS ctrl_nand2
XNGP NGND NGNDM VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives a block-wide phase line
XNGN NGND NGNDM VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ drives a block-wide phase line
XBSD NGNDI NGNDD VDD VSS ctrl_delay rl=2u cw=3u
XBSO NGNDD BST VDD VSS ctrl_buf

* enables for the buffer and the ladder switch
XENO ENQ ENA VDD VSS ctrl_buf
XENBO ENQB ENAB VDD VSS ctrl_buf

* power-down
* OFF rises once both EN and its registered copy are low, so a write that is under way when EN
* falls finishes on a live supply, and it falls with EN at wake-up, a cycle before the first window.
XOFA EN ENQ OFFI VDD VSS ctrl_nor2
XOFO OFFI OFF VDD VSS ctrl_buf
XOFB OFFI OFFB VDD VSS ctrl_inv

* gated supply of the wordline drivers and the mux decode
* Long, because the kit's PMOS leaks 0.19 nA per um at L = 1 um against 4.3 at the minimum
* (ff, 85 C). Sixteen read wordlines rising together draw about 0.5 pC, which the capacitor holds
* to a few tens of mV.
XHDR VWL OFF VDD VDD sg13_lv_pmos w=120u l=1u ng=24 $ 5 um fingers
XDEC VWL VSS cap_cmim w=36u l=36u $ about 2 pF

* read-ground footers
* The footers take OFF, not the registered EN, so RVSS is at ground before the first window. Their
* gates rise through the resistor over about 20 ns (0.9 pF of footer gates), so that RVSS falls
* slowly whatever the column holds and the stored ones keep their level.
XFTI OFFI FOOTD VDD VSS ctrl_inv
XFTR FOOTD FOOT VSS rppd w=0.5u l=20u b=0 $ about 10 kohm
.ends ctrl
