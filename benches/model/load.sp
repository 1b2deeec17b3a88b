* model: capacitance of the column's RBL and converter input, and of the replica bitline, against voltage
.include $ROOT/benches/host.sp
.include $ROOT/ip/flash.sp

VDD VDD 0 {vdd}

* Both bitlines step down a staircase of nine voltages, in the window's state (precharge off, wordlines and
* strobe low, sample switch open), with a 10 mV, 20 MHz sine on top. At each stair the 20 MHz parts of the
* node's voltage and current give C = Im(I/V) / w. A period of 50 ns keeps nodes that take tens of ns to follow
* (near VDD at ff) out of the figure, as they are out of a 2 ns window, while the mux, about 1 ns at the
* bottom of the range at ss, follows and is in it; the leakage is a DC current and drops out of C, and is
* printed on its own. One transient serves the nine voltages, so no operating point is solved away from the top.
.param vbot={0.566*vdd}
.param lev0={vdd*(0.45+0.55*0/8)+0.03*0/8}
.param lev1={vdd*(0.45+0.55*1/8)+0.03*1/8}
.param lev2={vdd*(0.45+0.55*2/8)+0.03*2/8}
.param lev3={vdd*(0.45+0.55*3/8)+0.03*3/8}
.param lev4={vdd*(0.45+0.55*4/8)+0.03*4/8}
.param lev5={vdd*(0.45+0.55*5/8)+0.03*5/8}
.param lev6={vdd*(0.45+0.55*6/8)+0.03*6/8}
.param lev7={vdd*(0.45+0.55*7/8)+0.03*7/8}
.param lev8={vdd*(0.45+0.55*8/8)+0.03*8/8}
.param amp=10m
.param freq=20meg
VPREB preb_host 0 {vdd}
XDPREB preb_host PREB VDD 0 hostdrv

* bias as the buffer makes it
XRBIAS VDD VBN 0 rppd w=0.5u l=90u b=0 $ about 46 kOhm
XMBIAS VBN VBN 0 0 sg13_lv_nmos w=4u l=2u ng=4 $ four preamp tail units

* column path: column, mux A with seven idle inputs, trimdac and flash A
VCOLDC col_dc 0 pwl(0 {lev8} 10n {lev8} 100n {lev8} 110n {lev7} 200n {lev7} 210n {lev6} 300n {lev6} 310n {lev5} 400n {lev5} 410n {lev4} 500n {lev4} 510n {lev3} 600n {lev3} 610n {lev2} 700n {lev2} 710n {lev1} 800n {lev1} 810n {lev0} 900n {lev0})
VCOL col_host col_dc sin(0 {amp} {freq})
RCOL col_host COLS 1k $ source resistance
VSENSECOL COLS RBL0 0 $ ammeter, whole path
VSENSECONV RBL0 MIN0 0 $ ammeter, mux side
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 VDD VDD PREB VDD RBL0 RVSS0 VDD VDD 0 column
XIDLE1 PREB RBL1 VDD precharge
XIDLE2 PREB RBL2 VDD precharge
XIDLE3 PREB RBL3 VDD precharge
XIDLE4 PREB RBL4 VDD precharge
XIDLE5 PREB RBL5 VDD precharge
XIDLE6 PREB RBL6 VDD precharge
XIDLE7 PREB RBL7 VDD precharge
XMUXA MIN0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 0 0 0 0 VA VDD VDD 0 mux
XPREA PREB VA VDD precharge
Cwire_va VA 0 15f $ mux to seven comparators, as in the slice
XTRIMA 0 0 VDD 0 VA VDD 0 trimdac
XFLASHA VA TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT 0 VBN 0 QA0 QA1 QA2 VDD 0 flash
XLOAD0 QA0 VDD 0 hostload
XLOAD1 QA1 VDD 0 hostload
XLOAD2 QA2 VDD 0 hostload

* taps
VBOT vbot_host 0 {vbot}
RBOT vbot_host VBOT 200 $ buffer output resistance
XLADDER 0 VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDD 0 ladder

* replica bitline, driven at its inner node
VREPDC rep_dc 0 pwl(0 {lev8} 10n {lev8} 100n {lev8} 110n {lev7} 200n {lev7} 210n {lev6} 300n {lev6} 310n {lev5} 400n {lev5} 410n {lev4} 500n {lev4} 510n {lev3} 600n {lev3} 610n {lev2} 700n {lev2} 710n {lev1} 800n {lev1} 810n {lev0} 900n {lev0})
VREP rep_host rep_dc sin(0 {amp} {freq})
RREP rep_host REPS 1k $ source resistance
VSENSEREP REPS XREPLICA.RBL 0 $ ammeter
XREPLICA PREB 0 0 VBN VDD VDD 0 VH VDD 0 replica

.nodeset v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.nodeset v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.nodeset v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.nodeset v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.nodeset v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.nodeset v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.nodeset v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.nodeset v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.nodeset v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.nodeset v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.nodeset v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.nodeset v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.nodeset v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.nodeset v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.nodeset v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.nodeset v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

* In one mismatch sample at ss the operating point needed more than the default 100 Newton iterations.
.option itl1=1000

.control
set num_threads=1
* In two mismatch samples (ss and sf) Newton, gmin and source stepping all failed, and ngspice's transient
* operating point then stopped on a singular matrix at its default 100 ns steps. With 10 ns steps over the
* default 10 us it converges, and where the default steps converged it gives the same point within 1 uV.
optran 1 1 1 10n 10u 0
* stair k (0 = top) holds from 100 ns k + 10 ns; its last period, from 100 ns k + 50 ns, is read
tran 0.1n 900n 0 0.5n
let w = 2 * pi * 20e6
let cw = cos(w * time)
let sw = sin(w * time)
let vcol = v(rbl0)
let icol = i(vsensecol)
let iconv = i(vsenseconv)
let vrep = v(xreplica.rbl)
let irep = i(vsenserep)
foreach stair 0 1 2 3 4 5 6 7 8
  let from = 100n * $stair + 50n
  let to = from + 50n
  meas tran level avg vcol from=$&from to=$&to
  meas tran icol0 avg icol from=$&from to=$&to
  meas tran iconv0 avg iconv from=$&from to=$&to
  meas tran vrep0 avg vrep from=$&from to=$&to
  meas tran irep0 avg irep from=$&from to=$&to
* the 20 MHz parts, each taken about its own mean, as phasors x1 - j x2
  let p = (vcol - level) * cw
  meas tran a1 integ p from=$&from to=$&to
  let p = (vcol - level) * sw
  meas tran a2 integ p from=$&from to=$&to
  let p = (icol - icol0) * cw
  meas tran b1 integ p from=$&from to=$&to
  let p = (icol - icol0) * sw
  meas tran b2 integ p from=$&from to=$&to
  let p = (iconv - iconv0) * cw
  meas tran c1 integ p from=$&from to=$&to
  let p = (iconv - iconv0) * sw
  meas tran c2 integ p from=$&from to=$&to
  let p = (vrep - vrep0) * cw
  meas tran d1 integ p from=$&from to=$&to
  let p = (vrep - vrep0) * sw
  meas tran d2 integ p from=$&from to=$&to
  let p = (irep - irep0) * cw
  meas tran e1 integ p from=$&from to=$&to
  let p = (irep - irep0) * sw
  meas tran e2 integ p from=$&from to=$&to
* C = Im(I / V) / w
  let whole = 1e15 * (b1 * a2 - b2 * a1) / ((a1 * a1 + a2 * a2) * w)
  let conv = 1e15 * (c1 * a2 - c2 * a1) / ((a1 * a1 + a2 * a2) * w)
  let rep = 1e15 * (e1 * d2 - e2 * d1) / ((d1 * d1 + d2 * d2) * w)
  echo "load $&level $&whole $&conv $&rep"
* the stair's mean current is what the path leaks in the window's state, which it stays in until the strobe
  echo "leak $&level $&icol0"
end
.endc
