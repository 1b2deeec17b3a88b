* model: comparator offset over a population of copies, each with its own mismatch draw
.include $ROOT/benches/host.sp

VDD VDD 0 {vdd}

* Trapezoidal integration, as in the mac bench; the model's ss runs (nominal and two samples) were
* checked with it. At reltol 3e-4 every copy of an ss sample flipped at the same strobe as at 1e-4, in
* seven tenths of the iterations; 1e-3 stopped on VBN with "timestep too small".
.option method=trap reltol=3e-4

* taps and ramp
* Four comparators sit on each of the seven tap levels of the plan. Each input ramps
* from 25 mV below its tap to 25 mV above it over 26 strobes, about 2 mV a strobe.
.param step={0.45*vdd/7}
.param span=25m
.param ramp=130n

* bias as the buffer makes it
XRBIAS VDD VBN 0 rppd w=0.5u l=90u b=0 $ about 46 kOhm
XMBIAS VBN VBN 0 0 sg13_lv_nmos w=4u l=2u ng=4 $ four preamp tail units

* strobe every 5 ns with 4 ns of reset, as in the comparator bench
VSTB stb_host 0 pulse(0 {vdd} 2n 50p 50p 0.95n 5n)
* Two drivers of fourteen copies each, as ctrl's STB buffer drives the fourteen comparators of two flashes:
* one driver for all 28 gave a 1.3 ns rise at ss, against 0.57 ns in the slice, and the latches then
* decided for one side up to 25 mV past the threshold.
XDSTB stb_host STB VDD 0 hostdrv
XDSTB2 stb_host STB2 VDD 0 hostdrv

* tap 1
VTAP1 tap1_host 0 {vdd-1*step}
VIN1 in1_host 0 pwl(0 {vdd-1*step-span} 1n {vdd-1*step-span} {1n+ramp} {vdd-1*step+span})
RT1 tap1_host T1 1.3k $ ladder segment
CT1 T1 0 1p $ tap decoupling
RI1 in1_host I1 2k $ source resistance
CI1 I1 0 100f $ converter input
XC1 T1 I1 STB VBN VDD OUT1 VDD 0 comparator
XL1 OUT1 VDD 0 hostload
RT2 tap1_host T2 1.3k $ ladder segment
CT2 T2 0 1p $ tap decoupling
RI2 in1_host I2 2k $ source resistance
CI2 I2 0 100f $ converter input
XC2 T2 I2 STB VBN VDD OUT2 VDD 0 comparator
XL2 OUT2 VDD 0 hostload
RT3 tap1_host T3 1.3k $ ladder segment
CT3 T3 0 1p $ tap decoupling
RI3 in1_host I3 2k $ source resistance
CI3 I3 0 100f $ converter input
XC3 T3 I3 STB VBN VDD OUT3 VDD 0 comparator
XL3 OUT3 VDD 0 hostload
RT4 tap1_host T4 1.3k $ ladder segment
CT4 T4 0 1p $ tap decoupling
RI4 in1_host I4 2k $ source resistance
CI4 I4 0 100f $ converter input
XC4 T4 I4 STB VBN VDD OUT4 VDD 0 comparator
XL4 OUT4 VDD 0 hostload

* tap 2
VTAP2 tap2_host 0 {vdd-2*step}
VIN2 in2_host 0 pwl(0 {vdd-2*step-span} 1n {vdd-2*step-span} {1n+ramp} {vdd-2*step+span})
RT5 tap2_host T5 1.3k $ ladder segment
CT5 T5 0 1p $ tap decoupling
RI5 in2_host I5 2k $ source resistance
CI5 I5 0 100f $ converter input
XC5 T5 I5 STB VBN VDD OUT5 VDD 0 comparator
XL5 OUT5 VDD 0 hostload
RT6 tap2_host T6 1.3k $ ladder segment
CT6 T6 0 1p $ tap decoupling
RI6 in2_host I6 2k $ source resistance
CI6 I6 0 100f $ converter input
XC6 T6 I6 STB VBN VDD OUT6 VDD 0 comparator
XL6 OUT6 VDD 0 hostload
RT7 tap2_host T7 1.3k $ ladder segment
CT7 T7 0 1p $ tap decoupling
RI7 in2_host I7 2k $ source resistance
CI7 I7 0 100f $ converter input
XC7 T7 I7 STB VBN VDD OUT7 VDD 0 comparator
XL7 OUT7 VDD 0 hostload
RT8 tap2_host T8 1.3k $ ladder segment
CT8 T8 0 1p $ tap decoupling
RI8 in2_host I8 2k $ source resistance
CI8 I8 0 100f $ converter input
XC8 T8 I8 STB VBN VDD OUT8 VDD 0 comparator
XL8 OUT8 VDD 0 hostload

* tap 3
VTAP3 tap3_host 0 {vdd-3*step}
VIN3 in3_host 0 pwl(0 {vdd-3*step-span} 1n {vdd-3*step-span} {1n+ramp} {vdd-3*step+span})
RT9 tap3_host T9 1.3k $ ladder segment
CT9 T9 0 1p $ tap decoupling
RI9 in3_host I9 2k $ source resistance
CI9 I9 0 100f $ converter input
XC9 T9 I9 STB VBN VDD OUT9 VDD 0 comparator
XL9 OUT9 VDD 0 hostload
RT10 tap3_host T10 1.3k $ ladder segment
CT10 T10 0 1p $ tap decoupling
RI10 in3_host I10 2k $ source resistance
CI10 I10 0 100f $ converter input
XC10 T10 I10 STB VBN VDD OUT10 VDD 0 comparator
XL10 OUT10 VDD 0 hostload
RT11 tap3_host T11 1.3k $ ladder segment
CT11 T11 0 1p $ tap decoupling
RI11 in3_host I11 2k $ source resistance
CI11 I11 0 100f $ converter input
XC11 T11 I11 STB VBN VDD OUT11 VDD 0 comparator
XL11 OUT11 VDD 0 hostload
RT12 tap3_host T12 1.3k $ ladder segment
CT12 T12 0 1p $ tap decoupling
RI12 in3_host I12 2k $ source resistance
CI12 I12 0 100f $ converter input
XC12 T12 I12 STB VBN VDD OUT12 VDD 0 comparator
XL12 OUT12 VDD 0 hostload

* tap 4
VTAP4 tap4_host 0 {vdd-4*step}
VIN4 in4_host 0 pwl(0 {vdd-4*step-span} 1n {vdd-4*step-span} {1n+ramp} {vdd-4*step+span})
RT13 tap4_host T13 1.3k $ ladder segment
CT13 T13 0 1p $ tap decoupling
RI13 in4_host I13 2k $ source resistance
CI13 I13 0 100f $ converter input
XC13 T13 I13 STB VBN VDD OUT13 VDD 0 comparator
XL13 OUT13 VDD 0 hostload
RT14 tap4_host T14 1.3k $ ladder segment
CT14 T14 0 1p $ tap decoupling
RI14 in4_host I14 2k $ source resistance
CI14 I14 0 100f $ converter input
XC14 T14 I14 STB VBN VDD OUT14 VDD 0 comparator
XL14 OUT14 VDD 0 hostload
RT15 tap4_host T15 1.3k $ ladder segment
CT15 T15 0 1p $ tap decoupling
RI15 in4_host I15 2k $ source resistance
CI15 I15 0 100f $ converter input
XC15 T15 I15 STB2 VBN VDD OUT15 VDD 0 comparator
XL15 OUT15 VDD 0 hostload
RT16 tap4_host T16 1.3k $ ladder segment
CT16 T16 0 1p $ tap decoupling
RI16 in4_host I16 2k $ source resistance
CI16 I16 0 100f $ converter input
XC16 T16 I16 STB2 VBN VDD OUT16 VDD 0 comparator
XL16 OUT16 VDD 0 hostload

* tap 5
VTAP5 tap5_host 0 {vdd-5*step}
VIN5 in5_host 0 pwl(0 {vdd-5*step-span} 1n {vdd-5*step-span} {1n+ramp} {vdd-5*step+span})
RT17 tap5_host T17 1.3k $ ladder segment
CT17 T17 0 1p $ tap decoupling
RI17 in5_host I17 2k $ source resistance
CI17 I17 0 100f $ converter input
XC17 T17 I17 STB2 VBN VDD OUT17 VDD 0 comparator
XL17 OUT17 VDD 0 hostload
RT18 tap5_host T18 1.3k $ ladder segment
CT18 T18 0 1p $ tap decoupling
RI18 in5_host I18 2k $ source resistance
CI18 I18 0 100f $ converter input
XC18 T18 I18 STB2 VBN VDD OUT18 VDD 0 comparator
XL18 OUT18 VDD 0 hostload
RT19 tap5_host T19 1.3k $ ladder segment
CT19 T19 0 1p $ tap decoupling
RI19 in5_host I19 2k $ source resistance
CI19 I19 0 100f $ converter input
XC19 T19 I19 STB2 VBN VDD OUT19 VDD 0 comparator
XL19 OUT19 VDD 0 hostload
RT20 tap5_host T20 1.3k $ ladder segment
CT20 T20 0 1p $ tap decoupling
RI20 in5_host I20 2k $ source resistance
CI20 I20 0 100f $ converter input
XC20 T20 I20 STB2 VBN VDD OUT20 VDD 0 comparator
XL20 OUT20 VDD 0 hostload

* tap 6
VTAP6 tap6_host 0 {vdd-6*step}
VIN6 in6_host 0 pwl(0 {vdd-6*step-span} 1n {vdd-6*step-span} {1n+ramp} {vdd-6*step+span})
RT21 tap6_host T21 1.3k $ ladder segment
CT21 T21 0 1p $ tap decoupling
RI21 in6_host I21 2k $ source resistance
CI21 I21 0 100f $ converter input
XC21 T21 I21 STB2 VBN VDD OUT21 VDD 0 comparator
XL21 OUT21 VDD 0 hostload
RT22 tap6_host T22 1.3k $ ladder segment
CT22 T22 0 1p $ tap decoupling
RI22 in6_host I22 2k $ source resistance
CI22 I22 0 100f $ converter input
XC22 T22 I22 STB2 VBN VDD OUT22 VDD 0 comparator
XL22 OUT22 VDD 0 hostload
RT23 tap6_host T23 1.3k $ ladder segment
CT23 T23 0 1p $ tap decoupling
RI23 in6_host I23 2k $ source resistance
CI23 I23 0 100f $ converter input
XC23 T23 I23 STB2 VBN VDD OUT23 VDD 0 comparator
XL23 OUT23 VDD 0 hostload
RT24 tap6_host T24 1.3k $ ladder segment
CT24 T24 0 1p $ tap decoupling
RI24 in6_host I24 2k $ source resistance
CI24 I24 0 100f $ converter input
XC24 T24 I24 STB2 VBN VDD OUT24 VDD 0 comparator
XL24 OUT24 VDD 0 hostload

* tap 7
VTAP7 tap7_host 0 {vdd-7*step}
VIN7 in7_host 0 pwl(0 {vdd-7*step-span} 1n {vdd-7*step-span} {1n+ramp} {vdd-7*step+span})
RT25 tap7_host T25 1.3k $ ladder segment
CT25 T25 0 1p $ tap decoupling
RI25 in7_host I25 2k $ source resistance
CI25 I25 0 100f $ converter input
XC25 T25 I25 STB2 VBN VDD OUT25 VDD 0 comparator
XL25 OUT25 VDD 0 hostload
RT26 tap7_host T26 1.3k $ ladder segment
CT26 T26 0 1p $ tap decoupling
RI26 in7_host I26 2k $ source resistance
CI26 I26 0 100f $ converter input
XC26 T26 I26 STB2 VBN VDD OUT26 VDD 0 comparator
XL26 OUT26 VDD 0 hostload
RT27 tap7_host T27 1.3k $ ladder segment
CT27 T27 0 1p $ tap decoupling
RI27 in7_host I27 2k $ source resistance
CI27 I27 0 100f $ converter input
XC27 T27 I27 STB2 VBN VDD OUT27 VDD 0 comparator
XL27 OUT27 VDD 0 hostload
RT28 tap7_host T28 1.3k $ ladder segment
CT28 T28 0 1p $ tap decoupling
RI28 in7_host I28 2k $ source resistance
CI28 I28 0 100f $ converter input
XC28 T28 I28 STB2 VBN VDD OUT28 VDD 0 comparator
XL28 OUT28 VDD 0 hostload

.control
set num_threads=1
save v(stb) v(out1) v(i1) v(t1) v(out2) v(i2) v(t2) v(out3) v(i3) v(t3) v(out4) v(i4) v(t4) v(out5) v(i5) v(t5) v(out6) v(i6) v(t6) v(out7) v(i7) v(t7) v(out8) v(i8) v(t8) v(out9) v(i9) v(t9) v(out10) v(i10) v(t10) v(out11) v(i11) v(t11) v(out12) v(i12) v(t12) v(out13) v(i13) v(t13) v(out14) v(i14) v(t14) v(out15) v(i15) v(t15) v(out16) v(i16) v(t16) v(out17) v(i17) v(t17) v(out18) v(i18) v(t18) v(out19) v(i19) v(t19) v(out20) v(i20) v(t20) v(out21) v(i21) v(t21) v(out22) v(i22) v(t22) v(out23) v(i23) v(t23) v(out24) v(i24) v(t24) v(out25) v(i25) v(t25) v(out26) v(i26) v(t26) v(out27) v(i27) v(t27) v(out28) v(i28) v(t28)
tran 200p 134n
wrdata offset.txt v(stb) v(out1) v(i1) v(t1) v(out2) v(i2) v(t2) v(out3) v(i3) v(t3) v(out4) v(i4) v(t4) v(out5) v(i5) v(t5) v(out6) v(i6) v(t6) v(out7) v(i7) v(t7) v(out8) v(i8) v(t8) v(out9) v(i9) v(t9) v(out10) v(i10) v(t10) v(out11) v(i11) v(t11) v(out12) v(i12) v(t12) v(out13) v(i13) v(t13) v(out14) v(i14) v(t14) v(out15) v(i15) v(t15) v(out16) v(i16) v(t16) v(out17) v(i17) v(t17) v(out18) v(i18) v(t18) v(out19) v(i19) v(t19) v(out20) v(i20) v(t20) v(out21) v(i21) v(t21) v(out22) v(i22) v(t22) v(out23) v(i23) v(t23) v(out24) v(i24) v(t24) v(out25) v(i25) v(t25) v(out26) v(i26) v(t26) v(out27) v(i27) v(t27) v(out28) v(i28) v(t28)
.endc
