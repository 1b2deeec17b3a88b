comparator: offset, decision time, kick onto a shared converter input, tail headroom, memory, input capacitance
.include ../ip/preamp.sp
.include ../ip/comparator.sp
.include ../ip/ladder.sp
.include ../ip/precharge.sp
.include host.sp

VDD VDD 0 {vdd}

* row step and the offset search
.param step={0.45*vdd/7}
.param tapmid={0.75*vdd}
.param shift=0
.param span=15m

* bias as the buffer makes it: one diode of four tail units at about 16 uA
XRBIAS VDD VBN 0 rppd w=0.5u l=90u b=0 $ about 46 kOhm
XMBIAS VBN VBN 0 0 sg13_lv_nmos w=4u l=2u ng=4 $ four preamp tail units

* Strobes
* The offset comparator strobes every 5 ns so that its search stays short, with 4 ns
* of reset in between. The latch's reset kicks the preamp outputs unequally, and with
* 2 ns of reset the remainder read as 0.9 mV of hysteresis. The flash strobes at the
* cycle's 10 ns, 20 ns period, as in operation.
VSTBO stbo_host 0 pulse(0 {vdd} 2n 50p 50p 0.95n 5n)
XDSTBO stbo_host STBO VDD 0 hostdrv
VSTBF stbf_host 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
XDSTBF stbf_host STBF VDD 0 hostdrv

* offset comparator
* Three strobes at 5 mV past the offset (INN above, below, above INP), then a ramp
* of INN across INP by 1 mV a strobe, which is slow against the source's 0.2 ns.
VTAPO tapo_host 0 {tapmid}
RTAPO tapo_host TAPO 1.3k $ ladder segment
CTAPO TAPO 0 1p $ tap decoupling
VINO ino_host 0 pwl(0 {tapmid+shift+5m} 3.5n {tapmid+shift+5m} 3.6n {tapmid+shift-5m}
+ 8.5n {tapmid+shift-5m} 8.6n {tapmid+shift+5m} 13.5n {tapmid+shift+5m} 13.6n {tapmid-span}
+ 14n {tapmid-span} 164n {tapmid+span})
RINO ino_host INO 2k $ source resistance
CINO INO 0 100f $ converter input
XCO TAPO INO STBO VBN VDD OUTO VDD 0 comparator
XLO OUTO VDD 0 hostload

* Flash on one floating converter input
* PREB comes from the host through the real precharge cell, PRE lasting 2.5 ns
* (1.9 ns at 1.32 V). A sink pulls cycle 0 down for 1 ns, cycles 1 and 2 stay at
* the precharge level (MAC 0), and cycles 3 and 4 are set to MAC 3 and MAC 7, half
* a step off the taps, through a switch that opens 3 ns before the strobe.
.param pre={vdd > 1.25 ? 1.9n : 2.5n}
.param capmode=0
.param capin={vdd}
VPRE pre_host 0 pulse({capmode*vdd} {vdd} {pre} 50p 50p {19.9n-pre} 20n)
XDPRE pre_host PREB VDD 0 hostdrv
XPC PREB CONV VDD precharge
VWIN win_host 0 pwl(0 0 {pre+0.5n} 0 {pre+0.55n} {vdd} {pre+1.5n} {vdd} {pre+1.55n} 0)
XDWIN win_host WIN VDD 0 hostdrv
XSINK CONV WIN 0 0 sg13_lv_nmos w=1.5u l=0.13u $ 0.1 to 0.25 V after 1 ns
VLEVEL level_host 0 pwl(0 {capmode*capin+(1-capmode)*(vdd-3.5*step)} 79n {vdd-3.5*step}
+ 79.1n {vdd-7.5*step}) ac {capmode}
RLEVEL level_host LEVEL 1k $ source resistance
VSET set_host 0 pwl(0 {capmode*vdd} 0.1n 0 {60n+pre+0.5n} 0 {60n+pre+0.55n} {vdd}
+ 67n {vdd} 67.05n 0 {80n+pre+0.5n} 0 {80n+pre+0.55n} {vdd} 87n {vdd} 87.05n 0)
XDSET set_host SET VDD 0 hostdrv
XISET SETB SET VDD VDD sg13_lv_pmos w=2u l=0.13u
XNSET SETB SET 0 0 sg13_lv_nmos w=1u l=0.13u
XSWN LEVEL SET CONV 0 sg13_lv_nmos w=4u l=0.13u $ set switch, settles by the strobe at ss
XSWP LEVEL SETB CONV VDD sg13_lv_pmos w=8u l=0.13u
* The mux's output load (its capacitor, eight switches, precharge and trimdac) was
* 235 fF at tt, 246 fF at ss and 224 fF at ff, and the preamp gates add to it here.
XCCONV CONV 0 cap_cmim w=12.5u l=12.5u $ about 235 fF
CCONV CONV 0 15f $ wire to seven comparators
VSENSE CONV CONVIN 0 $ ammeter for the input capacitance

* taps
VBOT vbot_host 0 {0.55*vdd}
RBOT vbot_host VBOT 200 $ buffer output resistance
XLADDER 0 VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDD 0 ladder

XC1 TAP1 CONVIN STBF VBN VDD T1 VDD 0 comparator
XC2 TAP2 CONVIN STBF VBN VDD T2 VDD 0 comparator
XC3 TAP3 CONVIN STBF VBN VDD T3 VDD 0 comparator
XC4 TAP4 CONVIN STBF VBN VDD T4 VDD 0 comparator
XC5 TAP5 CONVIN STBF VBN VDD T5 VDD 0 comparator
XC6 TAP6 CONVIN STBF VBN VDD T6 VDD 0 comparator
XC7 VBOT CONVIN STBF VBN VDD T7 VDD 0 comparator
XL1 T1 VDD 0 hostload
XL2 T2 VDD 0 hostload
XL3 T3 VDD 0 hostload
XL4 T4 VDD 0 hostload
XL5 T5 VDD 0 hostload
XL6 T6 VDD 0 hostload
XL7 T7 VDD 0 hostload

.control
set num_threads=1
save v(VDD) v(STBO) v(STBF) v(OUTO) v(INO) v(TAPO) v(CONV) v(TAP3) v(TAP4) v(VBOT)
save v(xc1.lata) v(xc1.latb) v(xc2.lata) v(xc2.latb) v(xc3.lata) v(xc3.latb) v(xc4.lata) v(xc4.latb)
save v(xc5.lata) v(xc5.latb) v(xc6.lata) v(xc6.latb) v(xc7.lata) v(xc7.latb) v(xc7.xpre.tail)
save v(CONVIN) vsense#branch
tran 50p 168n

meas tran supply find v(VDD) at=1n > /dev/null
let half = 0.5 * supply

* offset from the ramp
* OUTO is high while INN is below INP. The trip lies between the last strobe that
* kept it high and the first that pulled it low.
let found = 0
let searching = 1
let offset = 1000
let last = 0
let strobe = 0
while strobe lt 30
  let tnow = 17n + 5n * strobe
  let tread = tnow + 4.8n
  meas tran outnow find v(OUTO) at=$&tread > /dev/null
  meas tran inn find v(INO) at=$&tnow > /dev/null
  meas tran inp find v(TAPO) at=$&tnow > /dev/null
  let diff = inn - inp
  if searching = 1
    if outnow lt half
      let searching = 0
      if strobe = 0
        let offset = -1000
      else
        let found = 1
        let offset = 1000 * (diff + last) / 2
      end
    end
  end
  let last = diff
  let strobe = strobe + 1
end
if found = 0
  echo "offset outside the ramp"
end
echo "offset_mv = $&offset"

* tail headroom at the lowest tap, MAC 7, just before the strobe
meas tran tail find v(xc7.xpre.tail) at=89.9n > /dev/null
let tailmv = 1000 * tail
echo "tail_mv = $&tailmv"

* memory of a low cycle
* MAC 0 after the low cycle against MAC 0 after MAC 0, just before the strobe
meas tran lowlevel find v(CONV) at=9.9n > /dev/null
meas tran afterlow find v(CONV) at=29.9n > /dev/null
meas tran afterzero find v(CONV) at=49.9n > /dev/null
let memory = 1000 * (afterlow - afterzero)
echo "low cycle at $&lowlevel V, MAC 0 at $&afterzero V"
echo "memory_mv = $&memory"

* kick
* Judged at the decision instant, taken as the last of the seven latches to split
* by half a supply, against the input 0.15 ns before the strobe's midpoint. A latch
* that never splits counts as a missed event and fails the figure.
let worstkick = 0
let worsttap = 0
let missed = 0
foreach cycle 2 3 4
  let tstb = 10n + 20n * $cycle
  meas tran stbrise when v(STBF)=$&half rise=1 from=$&tstb > /dev/null
  let tbefore = stbrise - 0.15n
  let tlast = stbrise
  foreach j 1 2 3 4 5 6 7
    let split = abs(v(xc{$j}.lata) - v(xc{$j}.latb))
    let tsplit = -1
    meas tran tsplit when split=$&half rise=1 from=$&stbrise > /dev/null
    if tsplit lt stbrise
      echo "latch $j did not decide in cycle $cycle"
      let missed = missed + 1
    end
    if tsplit gt tlast
      let tlast = tsplit
    end
  end
  meas tran vbefore find v(CONV) at=$&tbefore > /dev/null
  meas tran vdecide find v(CONV) at=$&tlast > /dev/null
  meas tran tapbefore find v(TAP4) at=$&tbefore > /dev/null
  meas tran tapdecide find v(TAP4) at=$&tlast > /dev/null
  let kick = 1000 * (vdecide - vbefore)
  let kicktap = 1000 * (tapdecide - tapbefore)
  let wait = 1e9 * (tlast - stbrise)
  echo "cycle $cycle decision after $&wait ns, input kick $&kick mV, tap kick $&kicktap mV"
  if abs(kick) gt abs(worstkick)
    let worstkick = kick
  end
  if abs(kicktap) gt abs(worsttap)
    let worsttap = kicktap
  end
end
if missed gt 0
  let worstkick = 1000
  let worsttap = 1000
end
echo "kick_mv = $&worstkick"
echo "kick_tap_mv = $&worsttap"

* decision time at 5 mV past the offset
* An output that does not switch, or an offset outside the ramp, reads as 99 ns.
let worstdecide = 99
if found = 1
  let shiftv = offset / 1000
  alterparam shift = $&shiftv
  reset
  tran 50p 15n
  meas tran supply find v(VDD) at=1n > /dev/null
  let half = 0.5 * supply
  let worstdecide = 0
  foreach edge 1 2
    let tstart = 5n * $edge + 1.5n
    meas tran stbrise when v(STBO)=$&half rise=1 from=$&tstart > /dev/null
    let toutput = -1
    if $edge = 1
      meas tran toutput when v(OUTO)=$&half rise=1 from=$&stbrise > /dev/null
    else
      meas tran toutput when v(OUTO)=$&half fall=1 from=$&stbrise > /dev/null
    end
    let decide = 1e9 * (toutput - stbrise)
    if toutput lt stbrise
      let decide = 99
    end
    if decide gt worstdecide
      let worstdecide = decide
    end
  end
end
echo "decision_ns = $&worstdecide"

* input capacitance of the seven preamps
* Each point is an operating point with the set switch closed, PREB high and STB
* low, then one small-signal frequency far below the preamp outputs' poles.
set capsupply = "$&supply"
set capmin = 1e6
set capmax = -1e6
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12
  let vin = $capsupply * (0.55 + 0.45 * $point / 12) + 0.03 * $point / 12
  alterparam capmode = 1
  alterparam capin = $&vin
  reset
  ac lin 1 1meg 1meg
  let cap = 1e15 * imag(vsense#branch / v(CONVIN)) / (2 * pi * 1e6)
  let capnow = cap
  let lowest = $capmin
  let highest = $capmax
  if capnow lt lowest
    set capmin = "$&capnow"
  end
  if capnow gt highest
    set capmax = "$&capnow"
  end
end
echo "input_cap_ff_min = $capmin"
echo "input_cap_ff_max = $capmax"
.endc

.end
