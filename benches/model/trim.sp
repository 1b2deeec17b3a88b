* model: trimdac charge per window for each bit against the converter-input voltage
.include $ROOT/benches/host.sp

VDD VDD 0 {vdd}

* windows
* Two windows of different length, as in the stack deck, separate each bit's current
* from the charge that its enable edges take. Each voltage gets its own copy of the
* window driver, which then carries the load of one trimdac as in the slice.
.param first=0.8n
.param second=1.6n
VWIN win_host 0 pwl(0 0 2n 0 2.05n {vdd} {2n+first} {vdd} {2.05n+first} 0
+ 10n 0 10.05n {vdd} {10n+second} {vdd} {10.05n+second} 0)
XDWIN win_host WIN VDD 0 hostdrv

* converter input at 1.0 VDD
XWL1 VDD 0 WIN 0 0 WINC1 WWLC1 VDD 0 wldrv
VB0_1 b0_1_host 0 {1.0*vdd}
RB0_1 b0_1_host OUT0_1 10 $ source resistance
XT0_1 VDD 0 0 WINC1 OUT0_1 VDD 0 trimdac
VB1_1 b1_1_host 0 {1.0*vdd}
RB1_1 b1_1_host OUT1_1 10 $ source resistance
XT1_1 0 VDD 0 WINC1 OUT1_1 VDD 0 trimdac
VB2_1 b2_1_host 0 {1.0*vdd}
RB2_1 b2_1_host OUT2_1 10 $ source resistance
XT2_1 0 0 VDD WINC1 OUT2_1 VDD 0 trimdac

* converter input at 0.9 VDD
XWL2 VDD 0 WIN 0 0 WINC2 WWLC2 VDD 0 wldrv
VB0_2 b0_2_host 0 {0.9*vdd}
RB0_2 b0_2_host OUT0_2 10 $ source resistance
XT0_2 VDD 0 0 WINC2 OUT0_2 VDD 0 trimdac
VB1_2 b1_2_host 0 {0.9*vdd}
RB1_2 b1_2_host OUT1_2 10 $ source resistance
XT1_2 0 VDD 0 WINC2 OUT1_2 VDD 0 trimdac
VB2_2 b2_2_host 0 {0.9*vdd}
RB2_2 b2_2_host OUT2_2 10 $ source resistance
XT2_2 0 0 VDD WINC2 OUT2_2 VDD 0 trimdac

* converter input at 0.8 VDD
XWL3 VDD 0 WIN 0 0 WINC3 WWLC3 VDD 0 wldrv
VB0_3 b0_3_host 0 {0.8*vdd}
RB0_3 b0_3_host OUT0_3 10 $ source resistance
XT0_3 VDD 0 0 WINC3 OUT0_3 VDD 0 trimdac
VB1_3 b1_3_host 0 {0.8*vdd}
RB1_3 b1_3_host OUT1_3 10 $ source resistance
XT1_3 0 VDD 0 WINC3 OUT1_3 VDD 0 trimdac
VB2_3 b2_3_host 0 {0.8*vdd}
RB2_3 b2_3_host OUT2_3 10 $ source resistance
XT2_3 0 0 VDD WINC3 OUT2_3 VDD 0 trimdac

* converter input at 0.7 VDD
XWL4 VDD 0 WIN 0 0 WINC4 WWLC4 VDD 0 wldrv
VB0_4 b0_4_host 0 {0.7*vdd}
RB0_4 b0_4_host OUT0_4 10 $ source resistance
XT0_4 VDD 0 0 WINC4 OUT0_4 VDD 0 trimdac
VB1_4 b1_4_host 0 {0.7*vdd}
RB1_4 b1_4_host OUT1_4 10 $ source resistance
XT1_4 0 VDD 0 WINC4 OUT1_4 VDD 0 trimdac
VB2_4 b2_4_host 0 {0.7*vdd}
RB2_4 b2_4_host OUT2_4 10 $ source resistance
XT2_4 0 0 VDD WINC4 OUT2_4 VDD 0 trimdac

* converter input at 0.6 VDD
XWL5 VDD 0 WIN 0 0 WINC5 WWLC5 VDD 0 wldrv
VB0_5 b0_5_host 0 {0.6*vdd}
RB0_5 b0_5_host OUT0_5 10 $ source resistance
XT0_5 VDD 0 0 WINC5 OUT0_5 VDD 0 trimdac
VB1_5 b1_5_host 0 {0.6*vdd}
RB1_5 b1_5_host OUT1_5 10 $ source resistance
XT1_5 0 VDD 0 WINC5 OUT1_5 VDD 0 trimdac
VB2_5 b2_5_host 0 {0.6*vdd}
RB2_5 b2_5_host OUT2_5 10 $ source resistance
XT2_5 0 0 VDD WINC5 OUT2_5 VDD 0 trimdac

* converter input at 0.5 VDD
XWL6 VDD 0 WIN 0 0 WINC6 WWLC6 VDD 0 wldrv
VB0_6 b0_6_host 0 {0.5*vdd}
RB0_6 b0_6_host OUT0_6 10 $ source resistance
XT0_6 VDD 0 0 WINC6 OUT0_6 VDD 0 trimdac
VB1_6 b1_6_host 0 {0.5*vdd}
RB1_6 b1_6_host OUT1_6 10 $ source resistance
XT1_6 0 VDD 0 WINC6 OUT1_6 VDD 0 trimdac
VB2_6 b2_6_host 0 {0.5*vdd}
RB2_6 b2_6_host OUT2_6 10 $ source resistance
XT2_6 0 0 VDD WINC6 OUT2_6 VDD 0 trimdac

.control
set num_threads=1
tran 50p 20n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first_width trig v(winc1) val=half rise=1 targ v(winc1) val=half fall=1
meas tran second_width trig v(winc1) val=half rise=2 targ v(winc1) val=half fall=2
echo "width $&first_width $&second_width"
meas tran level0_1 find v(out0_1) at=1n
meas tran first0_1 integ i(vb0_1) from=1.5n to=9n
meas tran second0_1 integ i(vb0_1) from=9.5n to=19.5n
echo "bit 0 $&level0_1 $&first0_1 $&second0_1"
meas tran level1_1 find v(out1_1) at=1n
meas tran first1_1 integ i(vb1_1) from=1.5n to=9n
meas tran second1_1 integ i(vb1_1) from=9.5n to=19.5n
echo "bit 1 $&level1_1 $&first1_1 $&second1_1"
meas tran level2_1 find v(out2_1) at=1n
meas tran first2_1 integ i(vb2_1) from=1.5n to=9n
meas tran second2_1 integ i(vb2_1) from=9.5n to=19.5n
echo "bit 2 $&level2_1 $&first2_1 $&second2_1"
meas tran level0_2 find v(out0_2) at=1n
meas tran first0_2 integ i(vb0_2) from=1.5n to=9n
meas tran second0_2 integ i(vb0_2) from=9.5n to=19.5n
echo "bit 0 $&level0_2 $&first0_2 $&second0_2"
meas tran level1_2 find v(out1_2) at=1n
meas tran first1_2 integ i(vb1_2) from=1.5n to=9n
meas tran second1_2 integ i(vb1_2) from=9.5n to=19.5n
echo "bit 1 $&level1_2 $&first1_2 $&second1_2"
meas tran level2_2 find v(out2_2) at=1n
meas tran first2_2 integ i(vb2_2) from=1.5n to=9n
meas tran second2_2 integ i(vb2_2) from=9.5n to=19.5n
echo "bit 2 $&level2_2 $&first2_2 $&second2_2"
meas tran level0_3 find v(out0_3) at=1n
meas tran first0_3 integ i(vb0_3) from=1.5n to=9n
meas tran second0_3 integ i(vb0_3) from=9.5n to=19.5n
echo "bit 0 $&level0_3 $&first0_3 $&second0_3"
meas tran level1_3 find v(out1_3) at=1n
meas tran first1_3 integ i(vb1_3) from=1.5n to=9n
meas tran second1_3 integ i(vb1_3) from=9.5n to=19.5n
echo "bit 1 $&level1_3 $&first1_3 $&second1_3"
meas tran level2_3 find v(out2_3) at=1n
meas tran first2_3 integ i(vb2_3) from=1.5n to=9n
meas tran second2_3 integ i(vb2_3) from=9.5n to=19.5n
echo "bit 2 $&level2_3 $&first2_3 $&second2_3"
meas tran level0_4 find v(out0_4) at=1n
meas tran first0_4 integ i(vb0_4) from=1.5n to=9n
meas tran second0_4 integ i(vb0_4) from=9.5n to=19.5n
echo "bit 0 $&level0_4 $&first0_4 $&second0_4"
meas tran level1_4 find v(out1_4) at=1n
meas tran first1_4 integ i(vb1_4) from=1.5n to=9n
meas tran second1_4 integ i(vb1_4) from=9.5n to=19.5n
echo "bit 1 $&level1_4 $&first1_4 $&second1_4"
meas tran level2_4 find v(out2_4) at=1n
meas tran first2_4 integ i(vb2_4) from=1.5n to=9n
meas tran second2_4 integ i(vb2_4) from=9.5n to=19.5n
echo "bit 2 $&level2_4 $&first2_4 $&second2_4"
meas tran level0_5 find v(out0_5) at=1n
meas tran first0_5 integ i(vb0_5) from=1.5n to=9n
meas tran second0_5 integ i(vb0_5) from=9.5n to=19.5n
echo "bit 0 $&level0_5 $&first0_5 $&second0_5"
meas tran level1_5 find v(out1_5) at=1n
meas tran first1_5 integ i(vb1_5) from=1.5n to=9n
meas tran second1_5 integ i(vb1_5) from=9.5n to=19.5n
echo "bit 1 $&level1_5 $&first1_5 $&second1_5"
meas tran level2_5 find v(out2_5) at=1n
meas tran first2_5 integ i(vb2_5) from=1.5n to=9n
meas tran second2_5 integ i(vb2_5) from=9.5n to=19.5n
echo "bit 2 $&level2_5 $&first2_5 $&second2_5"
meas tran level0_6 find v(out0_6) at=1n
meas tran first0_6 integ i(vb0_6) from=1.5n to=9n
meas tran second0_6 integ i(vb0_6) from=9.5n to=19.5n
echo "bit 0 $&level0_6 $&first0_6 $&second0_6"
meas tran level1_6 find v(out1_6) at=1n
meas tran first1_6 integ i(vb1_6) from=1.5n to=9n
meas tran second1_6 integ i(vb1_6) from=9.5n to=19.5n
echo "bit 1 $&level1_6 $&first1_6 $&second1_6"
meas tran level2_6 find v(out2_6) at=1n
meas tran first2_6 integ i(vb2_6) from=1.5n to=9n
meas tran second2_6 integ i(vb2_6) from=9.5n to=19.5n
echo "bit 2 $&level2_6 $&first2_6 $&second2_6"
.endc
