* model: read current of a stack against the RBL voltage, its charge per window, and the spread over stacks
.include $ROOT/benches/host.sp

VDD VDD 0 {vdd}

* current against RBL voltage
* Forty stacks on one swept source, each through its own ammeter, give the mean
* curve and the spread. Each cell's write port holds a one, as in the replica.
VRBL rbl_host 0 {vdd}
RRBL rbl_host RBL 10 $ source resistance
VS1 RBL RBL1 0
XS1 VDD VDD VDD 0 RBL1 0 VDD 0 bitcell
VS2 RBL RBL2 0
XS2 VDD VDD VDD 0 RBL2 0 VDD 0 bitcell
VS3 RBL RBL3 0
XS3 VDD VDD VDD 0 RBL3 0 VDD 0 bitcell
VS4 RBL RBL4 0
XS4 VDD VDD VDD 0 RBL4 0 VDD 0 bitcell
VS5 RBL RBL5 0
XS5 VDD VDD VDD 0 RBL5 0 VDD 0 bitcell
VS6 RBL RBL6 0
XS6 VDD VDD VDD 0 RBL6 0 VDD 0 bitcell
VS7 RBL RBL7 0
XS7 VDD VDD VDD 0 RBL7 0 VDD 0 bitcell
VS8 RBL RBL8 0
XS8 VDD VDD VDD 0 RBL8 0 VDD 0 bitcell
VS9 RBL RBL9 0
XS9 VDD VDD VDD 0 RBL9 0 VDD 0 bitcell
VS10 RBL RBL10 0
XS10 VDD VDD VDD 0 RBL10 0 VDD 0 bitcell
VS11 RBL RBL11 0
XS11 VDD VDD VDD 0 RBL11 0 VDD 0 bitcell
VS12 RBL RBL12 0
XS12 VDD VDD VDD 0 RBL12 0 VDD 0 bitcell
VS13 RBL RBL13 0
XS13 VDD VDD VDD 0 RBL13 0 VDD 0 bitcell
VS14 RBL RBL14 0
XS14 VDD VDD VDD 0 RBL14 0 VDD 0 bitcell
VS15 RBL RBL15 0
XS15 VDD VDD VDD 0 RBL15 0 VDD 0 bitcell
VS16 RBL RBL16 0
XS16 VDD VDD VDD 0 RBL16 0 VDD 0 bitcell
VS17 RBL RBL17 0
XS17 VDD VDD VDD 0 RBL17 0 VDD 0 bitcell
VS18 RBL RBL18 0
XS18 VDD VDD VDD 0 RBL18 0 VDD 0 bitcell
VS19 RBL RBL19 0
XS19 VDD VDD VDD 0 RBL19 0 VDD 0 bitcell
VS20 RBL RBL20 0
XS20 VDD VDD VDD 0 RBL20 0 VDD 0 bitcell
VS21 RBL RBL21 0
XS21 VDD VDD VDD 0 RBL21 0 VDD 0 bitcell
VS22 RBL RBL22 0
XS22 VDD VDD VDD 0 RBL22 0 VDD 0 bitcell
VS23 RBL RBL23 0
XS23 VDD VDD VDD 0 RBL23 0 VDD 0 bitcell
VS24 RBL RBL24 0
XS24 VDD VDD VDD 0 RBL24 0 VDD 0 bitcell
VS25 RBL RBL25 0
XS25 VDD VDD VDD 0 RBL25 0 VDD 0 bitcell
VS26 RBL RBL26 0
XS26 VDD VDD VDD 0 RBL26 0 VDD 0 bitcell
VS27 RBL RBL27 0
XS27 VDD VDD VDD 0 RBL27 0 VDD 0 bitcell
VS28 RBL RBL28 0
XS28 VDD VDD VDD 0 RBL28 0 VDD 0 bitcell
VS29 RBL RBL29 0
XS29 VDD VDD VDD 0 RBL29 0 VDD 0 bitcell
VS30 RBL RBL30 0
XS30 VDD VDD VDD 0 RBL30 0 VDD 0 bitcell
VS31 RBL RBL31 0
XS31 VDD VDD VDD 0 RBL31 0 VDD 0 bitcell
VS32 RBL RBL32 0
XS32 VDD VDD VDD 0 RBL32 0 VDD 0 bitcell
VS33 RBL RBL33 0
XS33 VDD VDD VDD 0 RBL33 0 VDD 0 bitcell
VS34 RBL RBL34 0
XS34 VDD VDD VDD 0 RBL34 0 VDD 0 bitcell
VS35 RBL RBL35 0
XS35 VDD VDD VDD 0 RBL35 0 VDD 0 bitcell
VS36 RBL RBL36 0
XS36 VDD VDD VDD 0 RBL36 0 VDD 0 bitcell
VS37 RBL RBL37 0
XS37 VDD VDD VDD 0 RBL37 0 VDD 0 bitcell
VS38 RBL RBL38 0
XS38 VDD VDD VDD 0 RBL38 0 VDD 0 bitcell
VS39 RBL RBL39 0
XS39 VDD VDD VDD 0 RBL39 0 VDD 0 bitcell
VS40 RBL RBL40 0
XS40 VDD VDD VDD 0 RBL40 0 VDD 0 bitcell

* read ground
* The column's footer, driven at 20 mV, gives its resistance, and two stacks at 0.8 VDD, one with its
* read ground lifted by 20 mV, give the read current's loss to that lift.
VFT FT 0 0.02
XFA FT VDD FM 0 sg13_lv_nmos w=12u l=0.13u ng=4 $ as in the column
XFB FM VDD 0 0 sg13_lv_nmos w=12u l=0.13u ng=4 $ as in the column
VSR rbl_ref 0 {0.8*vdd}
XSR VDD VDD VDD 0 rbl_ref 0 VDD 0 bitcell
VSD rbl_lift 0 {0.8*vdd}
VLIFT lift 0 0.02
XSD VDD VDD VDD 0 rbl_lift lift VDD 0 bitcell

* charge per window
* Six groups of four stacks, each group held at one RBL voltage, share a wordline
* driver. Two windows of different length separate the current from the charge
* that the wordline edges and the middle node take.
.param first=0.8n
.param second=1.6n
VWIN win_host 0 pwl(0 0 2n 0 2.05n {vdd} {2n+first} {vdd} {2.05n+first} 0
+ 10n 0 10.05n {vdd} {10n+second} {vdd} {10.05n+second} 0)
XDWIN win_host WIN VDD 0 hostdrv
XWL VDD 0 WIN 0 0 RWL WWLX VDD 0 wldrv
CRWL RWL 0 10f $ wire, as for sixteen cells
VW1 w1_host 0 {1.0*vdd}
RW1 w1_host W1 10 $ source resistance
XW1_1 VDD RWL VDD 0 W1 0 VDD 0 bitcell
XW1_2 VDD RWL VDD 0 W1 0 VDD 0 bitcell
XW1_3 VDD RWL VDD 0 W1 0 VDD 0 bitcell
XW1_4 VDD RWL VDD 0 W1 0 VDD 0 bitcell
VW2 w2_host 0 {0.9*vdd}
RW2 w2_host W2 10 $ source resistance
XW2_1 VDD RWL VDD 0 W2 0 VDD 0 bitcell
XW2_2 VDD RWL VDD 0 W2 0 VDD 0 bitcell
XW2_3 VDD RWL VDD 0 W2 0 VDD 0 bitcell
XW2_4 VDD RWL VDD 0 W2 0 VDD 0 bitcell
VW3 w3_host 0 {0.8*vdd}
RW3 w3_host W3 10 $ source resistance
XW3_1 VDD RWL VDD 0 W3 0 VDD 0 bitcell
XW3_2 VDD RWL VDD 0 W3 0 VDD 0 bitcell
XW3_3 VDD RWL VDD 0 W3 0 VDD 0 bitcell
XW3_4 VDD RWL VDD 0 W3 0 VDD 0 bitcell
VW4 w4_host 0 {0.7*vdd}
RW4 w4_host W4 10 $ source resistance
XW4_1 VDD RWL VDD 0 W4 0 VDD 0 bitcell
XW4_2 VDD RWL VDD 0 W4 0 VDD 0 bitcell
XW4_3 VDD RWL VDD 0 W4 0 VDD 0 bitcell
XW4_4 VDD RWL VDD 0 W4 0 VDD 0 bitcell
VW5 w5_host 0 {0.6*vdd}
RW5 w5_host W5 10 $ source resistance
XW5_1 VDD RWL VDD 0 W5 0 VDD 0 bitcell
XW5_2 VDD RWL VDD 0 W5 0 VDD 0 bitcell
XW5_3 VDD RWL VDD 0 W5 0 VDD 0 bitcell
XW5_4 VDD RWL VDD 0 W5 0 VDD 0 bitcell
VW6 w6_host 0 {0.5*vdd}
RW6 w6_host W6 10 $ source resistance
XW6_1 VDD RWL VDD 0 W6 0 VDD 0 bitcell
XW6_2 VDD RWL VDD 0 W6 0 VDD 0 bitcell
XW6_3 VDD RWL VDD 0 W6 0 VDD 0 bitcell
XW6_4 VDD RWL VDD 0 W6 0 VDD 0 bitcell

.control
set num_threads=1
op
let footer_current = -i(vft)
echo "footer 0.02 $&footer_current"
let grounded = -i(vsr)
let lifted = -i(vsd)
echo "source 0.02 $&grounded $&lifted"
let supply = v(vdd)
set sweeptop = "$&supply"
dc vrbl 0 $sweeptop 0.02
wrdata stack_iv.txt i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) i(vs12) i(vs13) i(vs14) i(vs15) i(vs16) i(vs17) i(vs18) i(vs19) i(vs20) i(vs21) i(vs22) i(vs23) i(vs24) i(vs25) i(vs26) i(vs27) i(vs28) i(vs29) i(vs30) i(vs31) i(vs32) i(vs33) i(vs34) i(vs35) i(vs36) i(vs37) i(vs38) i(vs39) i(vs40)

tran 50p 20n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first_width trig v(rwl) val=half rise=1 targ v(rwl) val=half fall=1
meas tran second_width trig v(rwl) val=half rise=2 targ v(rwl) val=half fall=2
echo "width $&first_width $&second_width"
meas tran level1 find v(w1) at=1n
meas tran first1 integ i(vw1) from=1.5n to=9n
meas tran second1 integ i(vw1) from=9.5n to=19.5n
echo "window $&level1 $&first1 $&second1"
meas tran level2 find v(w2) at=1n
meas tran first2 integ i(vw2) from=1.5n to=9n
meas tran second2 integ i(vw2) from=9.5n to=19.5n
echo "window $&level2 $&first2 $&second2"
meas tran level3 find v(w3) at=1n
meas tran first3 integ i(vw3) from=1.5n to=9n
meas tran second3 integ i(vw3) from=9.5n to=19.5n
echo "window $&level3 $&first3 $&second3"
meas tran level4 find v(w4) at=1n
meas tran first4 integ i(vw4) from=1.5n to=9n
meas tran second4 integ i(vw4) from=9.5n to=19.5n
echo "window $&level4 $&first4 $&second4"
meas tran level5 find v(w5) at=1n
meas tran first5 integ i(vw5) from=1.5n to=9n
meas tran second5 integ i(vw5) from=9.5n to=19.5n
echo "window $&level5 $&first5 $&second5"
meas tran level6 find v(w6) at=1n
meas tran first6 integ i(vw6) from=1.5n to=9n
meas tran second6 integ i(vw6) from=9.5n to=19.5n
echo "window $&level6 $&first6 $&second6"
.endc
