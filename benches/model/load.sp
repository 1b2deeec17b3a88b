* model: capacitance of the column's RBL and converter input, and of the replica bitline, against voltage
.include $ROOT/benches/host.sp
.include $ROOT/ip/flash.sp

VDD VDD 0 {vdd}

* operating point
* Each point is an operating point in the window's state (precharge off, wordlines and
* strobe low, sample switch open) with both bitlines at vin, then two small-signal
* frequencies: 1 MHz, where every inner node follows, and 100 MHz, near the window's.
.param vin={vdd}
.param vbot={0.566*vdd}
VPREB preb_host 0 {vdd}
XDPREB preb_host PREB VDD 0 hostdrv

* bias as the buffer makes it
XRBIAS VDD VBN 0 rppd w=0.5u l=90u b=0 $ about 46 kOhm
XMBIAS VBN VBN 0 0 sg13_lv_nmos w=4u l=2u ng=4 $ four preamp tail units

* column path: column, mux A with seven idle inputs, trimdac and flash A
VCOL col_host 0 {vin} ac 1
RCOL col_host COLS 1k $ source resistance
VSENSECOL COLS RBL0 0 $ ammeter, whole path
VSENSECONV RBL0 MIN0 0 $ ammeter, mux side
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 VDD VDD PREB RBL0 VDD 0 column
XIDLE1 PREB RBL1 VDD precharge
XIDLE2 PREB RBL2 VDD precharge
XIDLE3 PREB RBL3 VDD precharge
XIDLE4 PREB RBL4 VDD precharge
XIDLE5 PREB RBL5 VDD precharge
XIDLE6 PREB RBL6 VDD precharge
XIDLE7 PREB RBL7 VDD precharge
XMUXA MIN0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 0 0 0 VA VDD 0 mux
XPREA PREB VA VDD precharge
Cwire_va VA 0 15f $ mux to seven comparators, as in the slice
XTRIMA 0 0 VDD 0 VA VDD 0 trimdac
XFLASHA VA TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VBOT 0 VBN QA0 QA1 QA2 VDD 0 flash
XLOAD0 QA0 VDD 0 hostload
XLOAD1 QA1 VDD 0 hostload
XLOAD2 QA2 VDD 0 hostload

* taps
VBOT vbot_host 0 {vbot}
RBOT vbot_host VBOT 200 $ buffer output resistance
XLADDER 0 VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDD 0 ladder

* replica bitline, driven at its inner node
VREP rep_host 0 {vin} ac 1
RREP rep_host REPS 1k $ source resistance
VSENSEREP REPS XREPLICA.RBL 0 $ ammeter
XREPLICA PREB 0 0 VBN VH VDD 0 replica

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

.control
set num_threads=1
* KLU lost the AC operating point at ss with the converter-input wire in place; Sparse 1.3 holds it.
option sparse
op
let supply = v(vdd)
set top = "$&supply"
* Each capacitance is taken as a series RC (C = -1/(w Im Z)), so the mux's on-resistance
* ahead of the converter input does not lower it.
foreach point 0 1 2 3 4 5 6 7 8
  let level = $top * (0.45 + 0.55 * $point / 8) + 0.03 * $point / 8
  set levelnow = "$&level"
  alter vcol dc = $&level
  alter vrep dc = $&level
  ac dec 1 1meg 100meg
  let omega = 2 * pi * frequency
  let whole = -1e15 / (omega * imag(v(rbl0) / vsensecol#branch))
  let conv = -1e15 / (omega * imag(v(rbl0) / vsenseconv#branch))
  let rep = -1e15 / (omega * imag(v(xreplica.rbl) / vsenserep#branch))
  let slow0 = whole[0]
  let slow1 = conv[0]
  let slow2 = rep[0]
  let quick0 = whole[2]
  let quick1 = conv[2]
  let quick2 = rep[2]
  echo "load $levelnow $&slow0 $&slow1 $&slow2"
  echo "fast $levelnow $&quick0 $&quick1 $&quick2"
end
.endc
