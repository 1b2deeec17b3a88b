write: two columns written through ctrl in one cycle, NBL write of row 7 to 1 in one and to 0 in the other
.include ../ip/bitcell.sp
.include ../ip/nbl.sp
.include ../ip/precharge.sp
.include ../ip/wldrv.sp
.include ../ip/column.sp
.include ../ip/mux.sp
.include ../ip/trimdac.sp
.include ../ip/preamp.sp
.include ../ip/rblload.sp
.include ../ip/ctrl.sp
.include host.sp

VDD vdd 0 {vdd}

* Trapezoidal integration: over ten mismatch samples at ss, at 1.08 V and 1.0 V, it moved the flip times by
* 17 ps or less and took seven eighths of Gear's time.
* At reltol 3e-4 the WWL rise and the flips moved by 3 ps or less against 1e-4, in seven tenths of the
* iterations. A 200 ps TSTEP saved little more and let a slow flip at 1.0 V come out 60 ps late.
* Direct Newton from zero diverges here. From the idle state in write_idle.sp it converges in 7 to 15 iterations
* at ss, tt and ff, where gmin stepping took 190 to 370.
.option method=trap reltol=3e-4

* host inputs, one write cycle at 50 MHz from the clock rise at 0.25 ns
* The operating point is the idle state, so the run needs no idle time ahead of the clock.
Vclk clk_host 0 pulse(0 {vdd} 0.25n 50p 50p 9.95n 20n)
Ven en_host 0 {vdd}
Vwe we_host 0 {vdd}
Vone one_host 0 {vdd}
Vzero zero_host 0 0
XDCLK clk_host clk vdd 0 hostdrv
XDEN en_host en vdd 0 hostdrv
XDWE we_host we vdd 0 hostdrv
XDONE one_host d1 vdd 0 hostdrv
XDZERO zero_host d0 vdd 0 hostdrv

* bias for the timing bitline's preamp copies
XRBIAS vdd vbn 0 rppd w=0.5u l=90.4u b=0 $ 46 kohm, about 16 uA at tt as in the buffer
XMBIAS vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=4 $ four preamp tail units

* boost off (boost=0)
* The columns' BST then comes from a host driver held high in place of ctrl's, so the boost capacitor
* never couples and NEG is left at 0 V, floating once NGND has fallen. ctrl's own BST output is unloaded.
* The added driver shifts the mismatch draws, so a sample with the boost off is not that sample with it on.
* The host level is written with {boost} because .if takes no braces and signoff looks for them.
.param boost=1
.if (boost > 0.5)
Xctrl clk en we vbn preb win smp stb wpl wen ngnd bst ena enab foot off vwl vdd 0 ctrl
.else
Xctrl clk en we vbn preb win smp stb wpl wen ngnd bst_ctrl ena enab foot off vwl vdd 0 ctrl
Vbst bst_host 0 {(1 - boost) * vdd}
XDBST bst_host bst vdd 0 hostdrv
.endif
* idle state before the first clock rise
* Left free, the delay line's RC nodes made the operating point fail in about half the mismatch
* samples, so they start at their clock-low values. The input flops start at 0, as after a MAC cycle.
.ic v(xctrl.enq)=0 v(xctrl.xfen.s1)={vdd} v(xctrl.weq)=0 v(xctrl.xfwe.s1)={vdd}
.ic v(xctrl.xd03.n)={vdd} v(xctrl.xd05.n)={vdd} v(xctrl.xd15.n)={vdd} v(xctrl.xd20.n)={vdd} v(xctrl.xd21.n)={vdd}
.ic v(xctrl.xd30.n)={vdd} v(xctrl.xd33.n)={vdd} v(xctrl.xd38.n)={vdd} v(xctrl.xtrd.n)={vdd} v(xctrl.xbsd.n)=0
.include write_idle.sp

* the other 14 columns on WEN, NGND and BST
* Gate charge of one nbl at tt is 3.5 fF on WEN, 1.9 fF on NGND and 2.6 fF on BST (3.3 to 3.6, 1.8 to 2.0
* and 2.4 to 2.7 fF from ss to ff), so the fourteen stand here as MIM of the same charge.
XCWEN wen 0 cap_cmim w=5.6u l=5.6u $ 48 fF, 14 x 3.5 fF
XCNGND ngnd 0 cap_cmim w=4.1u l=4.1u $ 27 fF, 14 x 1.9 fF
XCBST bst 0 cap_cmim w=4.8u l=4.8u $ 36 fF, 14 x 2.6 fF
* phase lines across 16 columns, 80 um of metal2
Cwire_wen wen 0 14f
Cwire_ngnd ngnd 0 14f
Cwire_bst bst 0 14f

* precharge gates of the other 14 columns, both converter inputs and the replica's two
Xpre1 preb vdd vdd precharge
Xpre2 preb vdd vdd precharge
Xpre3 preb vdd vdd precharge
Xpre4 preb vdd vdd precharge
Xpre5 preb vdd vdd precharge
Xpre6 preb vdd vdd precharge
Xpre7 preb vdd vdd precharge
Xpre8 preb vdd vdd precharge
Xpre9 preb vdd vdd precharge
Xpre10 preb vdd vdd precharge
Xpre11 preb vdd vdd precharge
Xpre12 preb vdd vdd precharge
Xpre13 preb vdd vdd precharge
Xpre14 preb vdd vdd precharge
Xpre15 preb vdd vdd precharge
Xpre16 preb vdd vdd precharge
Xpre17 preb vdd vdd precharge
Xpre18 preb vdd vdd precharge
Cwire_preb preb 0 14f

* row drivers: row 7 selected, row 6 idle
Xdriver6 0 0 win wpl off rwl6 wwl6 vwl 0 wldrv
Xdriver7 0 vdd win wpl off rwl7 wwl7 vwl 0 wldrv
* The other 14 drivers and the window copy load WPL with 5.4 fF and WIN with 4.4 fF each at tt
* (5.1 to 5.7 and 4.2 to 4.7 fF from ss to ff). Their wordlines stay low and are tied to ground here.
XCWPL wpl 0 cap_cmim w=7u l=7u $ 76 fF, 14 x 5.4 fF
XCWIN win 0 cap_cmim w=6.6u l=6.6u $ 67 fF, 15 x 4.4 fF
* row-driver inputs along 16 rows of 3 um
Cwire_wpl wpl 0 8f
Cwire_win win 0 8f

* columns written to 1 and to 0
Xcolumn1 0 0 0 0 0 0 wwl6 wwl7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl6 rwl7 0 0 0 0 0 0 0 0 d1 wen ngnd bst preb foot rbl1 rvss1 vdd vdd 0 column
Xcolumn0 0 0 0 0 0 0 wwl6 wwl7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl6 rwl7 0 0 0 0 0 0 0 0 d0 wen ngnd bst preb foot rbl0 rvss0 vdd vdd 0 column

* the other 14 cells of the selected row
* Each loads WWL with 0.9 fF at tt (0.84 to 0.92 fF from ss to ff).
XCROW wwl7 0 cap_cmim w=2.9u l=2.9u $ 13 fF, 14 x 0.9 fF
* row wires, 16 cells of 5 um at 0.15 fF/um
Cwire_wwl wwl7 0 12f
Cwire_rwl rwl7 0 12f

* even rows hold 1, odd rows 0, except row 7, which holds the opposite of what is written
.ic v(xcolumn1.xcell0.q)={vdd} v(xcolumn1.xcell0.qb)=0 v(xcolumn1.xcell1.q)=0 v(xcolumn1.xcell1.qb)={vdd}
.ic v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qb)=0 v(xcolumn1.xcell3.q)=0 v(xcolumn1.xcell3.qb)={vdd}
.ic v(xcolumn1.xcell4.q)={vdd} v(xcolumn1.xcell4.qb)=0 v(xcolumn1.xcell5.q)=0 v(xcolumn1.xcell5.qb)={vdd}
.ic v(xcolumn1.xcell6.q)={vdd} v(xcolumn1.xcell6.qb)=0 v(xcolumn1.xcell7.q)=0 v(xcolumn1.xcell7.qb)={vdd}
.ic v(xcolumn1.xcell8.q)={vdd} v(xcolumn1.xcell8.qb)=0 v(xcolumn1.xcell9.q)=0 v(xcolumn1.xcell9.qb)={vdd}
.ic v(xcolumn1.xcell10.q)={vdd} v(xcolumn1.xcell10.qb)=0 v(xcolumn1.xcell11.q)=0 v(xcolumn1.xcell11.qb)={vdd}
.ic v(xcolumn1.xcell12.q)={vdd} v(xcolumn1.xcell12.qb)=0 v(xcolumn1.xcell13.q)=0 v(xcolumn1.xcell13.qb)={vdd}
.ic v(xcolumn1.xcell14.q)={vdd} v(xcolumn1.xcell14.qb)=0 v(xcolumn1.xcell15.q)=0 v(xcolumn1.xcell15.qb)={vdd}
.ic v(xcolumn0.xcell0.q)={vdd} v(xcolumn0.xcell0.qb)=0 v(xcolumn0.xcell1.q)=0 v(xcolumn0.xcell1.qb)={vdd}
.ic v(xcolumn0.xcell2.q)={vdd} v(xcolumn0.xcell2.qb)=0 v(xcolumn0.xcell3.q)=0 v(xcolumn0.xcell3.qb)={vdd}
.ic v(xcolumn0.xcell4.q)={vdd} v(xcolumn0.xcell4.qb)=0 v(xcolumn0.xcell5.q)=0 v(xcolumn0.xcell5.qb)={vdd}
.ic v(xcolumn0.xcell6.q)={vdd} v(xcolumn0.xcell6.qb)=0 v(xcolumn0.xcell7.q)={vdd} v(xcolumn0.xcell7.qb)=0
.ic v(xcolumn0.xcell8.q)={vdd} v(xcolumn0.xcell8.qb)=0 v(xcolumn0.xcell9.q)=0 v(xcolumn0.xcell9.qb)={vdd}
.ic v(xcolumn0.xcell10.q)={vdd} v(xcolumn0.xcell10.qb)=0 v(xcolumn0.xcell11.q)=0 v(xcolumn0.xcell11.qb)={vdd}
.ic v(xcolumn0.xcell12.q)={vdd} v(xcolumn0.xcell12.qb)=0 v(xcolumn0.xcell13.q)=0 v(xcolumn0.xcell13.qb)={vdd}
.ic v(xcolumn0.xcell14.q)={vdd} v(xcolumn0.xcell14.qb)=0 v(xcolumn0.xcell15.q)=0 v(xcolumn0.xcell15.qb)={vdd}

* Ends 9.5 ns after the clock rise, once WEN has closed at ss (7.2 ns) and the bitlines are restored.
.tran 50p 9.75n

.control
set num_threads=1
save v(vdd) v(wwl7)
save v(xcolumn1.xcell0.q) v(xcolumn1.xcell0.qb) v(xcolumn1.xcell1.q) v(xcolumn1.xcell1.qb) v(xcolumn1.xcell2.q) v(xcolumn1.xcell2.qb) v(xcolumn1.xcell3.q) v(xcolumn1.xcell3.qb) v(xcolumn1.xcell4.q) v(xcolumn1.xcell4.qb) v(xcolumn1.xcell5.q) v(xcolumn1.xcell5.qb) v(xcolumn1.xcell6.q) v(xcolumn1.xcell6.qb) v(xcolumn1.xcell7.q) v(xcolumn1.xcell7.qb)
save v(xcolumn1.xcell8.q) v(xcolumn1.xcell8.qb) v(xcolumn1.xcell9.q) v(xcolumn1.xcell9.qb) v(xcolumn1.xcell10.q) v(xcolumn1.xcell10.qb) v(xcolumn1.xcell11.q) v(xcolumn1.xcell11.qb) v(xcolumn1.xcell12.q) v(xcolumn1.xcell12.qb) v(xcolumn1.xcell13.q) v(xcolumn1.xcell13.qb) v(xcolumn1.xcell14.q) v(xcolumn1.xcell14.qb) v(xcolumn1.xcell15.q) v(xcolumn1.xcell15.qb)
save v(xcolumn0.xcell0.q) v(xcolumn0.xcell0.qb) v(xcolumn0.xcell1.q) v(xcolumn0.xcell1.qb) v(xcolumn0.xcell2.q) v(xcolumn0.xcell2.qb) v(xcolumn0.xcell3.q) v(xcolumn0.xcell3.qb) v(xcolumn0.xcell4.q) v(xcolumn0.xcell4.qb) v(xcolumn0.xcell5.q) v(xcolumn0.xcell5.qb) v(xcolumn0.xcell6.q) v(xcolumn0.xcell6.qb) v(xcolumn0.xcell7.q) v(xcolumn0.xcell7.qb)
save v(xcolumn0.xcell8.q) v(xcolumn0.xcell8.qb) v(xcolumn0.xcell9.q) v(xcolumn0.xcell9.qb) v(xcolumn0.xcell10.q) v(xcolumn0.xcell10.qb) v(xcolumn0.xcell11.q) v(xcolumn0.xcell11.qb) v(xcolumn0.xcell12.q) v(xcolumn0.xcell12.qb) v(xcolumn0.xcell13.q) v(xcolumn0.xcell13.qb) v(xcolumn0.xcell14.q) v(xcolumn0.xcell14.qb) v(xcolumn0.xcell15.q) v(xcolumn0.xcell15.qb)
run

meas tran supply find v(vdd) at=0.2n > /dev/null
let threshold = 0.5 * supply
let failures = 0
let upsets = 0

* states and flips are read here, 9.4 ns after the clock rise
let settled = 9.65e-9

* wordline pulse
* A missing edge leaves its measure at the value set here, so it counts as a failure of both cells.
let wwlrise = -1
let wwlfall = -1
meas tran wwlrise when v(wwl7)=$&threshold rise=1 > /dev/null
meas tran wwlfall when v(wwl7)=$&threshold fall=1 > /dev/null
if wwlrise lt 0 or wwlfall lt wwlrise
  let failures = failures + 2
  let width = 0
else
  let width = (wwlfall - wwlrise) * 1e9
end
echo "wwl_ns = $&width"

* flip time of each written cell
* Taken as the time q stays on its old side after WWL rises, so a cell that never flips
* reads as the rest of the run instead of failing the measure.
if wwlrise gt 0
  let below = v(xcolumn1.xcell7.q) lt threshold
  let above = v(xcolumn0.xcell7.q) gt threshold
  meas tran old1 integ below from=$&wwlrise to=$&settled > /dev/null
  meas tran old0 integ above from=$&wwlrise to=$&settled > /dev/null
  let flip1 = old1 * 1e9
  let flip0 = old0 * 1e9
  echo "flip_ns = $&flip1"
  echo "flip_ns = $&flip0"
end

* stored states at the end
* The node names are written out, so that the extracted column's flattened names replace them.
meas tran q1_0 find v(xcolumn1.xcell0.q) at=$&settled > /dev/null
meas tran qb1_0 find v(xcolumn1.xcell0.qb) at=$&settled > /dev/null
meas tran q1_1 find v(xcolumn1.xcell1.q) at=$&settled > /dev/null
meas tran qb1_1 find v(xcolumn1.xcell1.qb) at=$&settled > /dev/null
meas tran q1_2 find v(xcolumn1.xcell2.q) at=$&settled > /dev/null
meas tran qb1_2 find v(xcolumn1.xcell2.qb) at=$&settled > /dev/null
meas tran q1_3 find v(xcolumn1.xcell3.q) at=$&settled > /dev/null
meas tran qb1_3 find v(xcolumn1.xcell3.qb) at=$&settled > /dev/null
meas tran q1_4 find v(xcolumn1.xcell4.q) at=$&settled > /dev/null
meas tran qb1_4 find v(xcolumn1.xcell4.qb) at=$&settled > /dev/null
meas tran q1_5 find v(xcolumn1.xcell5.q) at=$&settled > /dev/null
meas tran qb1_5 find v(xcolumn1.xcell5.qb) at=$&settled > /dev/null
meas tran q1_6 find v(xcolumn1.xcell6.q) at=$&settled > /dev/null
meas tran qb1_6 find v(xcolumn1.xcell6.qb) at=$&settled > /dev/null
meas tran q1_7 find v(xcolumn1.xcell7.q) at=$&settled > /dev/null
meas tran qb1_7 find v(xcolumn1.xcell7.qb) at=$&settled > /dev/null
meas tran q1_8 find v(xcolumn1.xcell8.q) at=$&settled > /dev/null
meas tran qb1_8 find v(xcolumn1.xcell8.qb) at=$&settled > /dev/null
meas tran q1_9 find v(xcolumn1.xcell9.q) at=$&settled > /dev/null
meas tran qb1_9 find v(xcolumn1.xcell9.qb) at=$&settled > /dev/null
meas tran q1_10 find v(xcolumn1.xcell10.q) at=$&settled > /dev/null
meas tran qb1_10 find v(xcolumn1.xcell10.qb) at=$&settled > /dev/null
meas tran q1_11 find v(xcolumn1.xcell11.q) at=$&settled > /dev/null
meas tran qb1_11 find v(xcolumn1.xcell11.qb) at=$&settled > /dev/null
meas tran q1_12 find v(xcolumn1.xcell12.q) at=$&settled > /dev/null
meas tran qb1_12 find v(xcolumn1.xcell12.qb) at=$&settled > /dev/null
meas tran q1_13 find v(xcolumn1.xcell13.q) at=$&settled > /dev/null
meas tran qb1_13 find v(xcolumn1.xcell13.qb) at=$&settled > /dev/null
meas tran q1_14 find v(xcolumn1.xcell14.q) at=$&settled > /dev/null
meas tran qb1_14 find v(xcolumn1.xcell14.qb) at=$&settled > /dev/null
meas tran q1_15 find v(xcolumn1.xcell15.q) at=$&settled > /dev/null
meas tran qb1_15 find v(xcolumn1.xcell15.qb) at=$&settled > /dev/null
meas tran q0_0 find v(xcolumn0.xcell0.q) at=$&settled > /dev/null
meas tran qb0_0 find v(xcolumn0.xcell0.qb) at=$&settled > /dev/null
meas tran q0_1 find v(xcolumn0.xcell1.q) at=$&settled > /dev/null
meas tran qb0_1 find v(xcolumn0.xcell1.qb) at=$&settled > /dev/null
meas tran q0_2 find v(xcolumn0.xcell2.q) at=$&settled > /dev/null
meas tran qb0_2 find v(xcolumn0.xcell2.qb) at=$&settled > /dev/null
meas tran q0_3 find v(xcolumn0.xcell3.q) at=$&settled > /dev/null
meas tran qb0_3 find v(xcolumn0.xcell3.qb) at=$&settled > /dev/null
meas tran q0_4 find v(xcolumn0.xcell4.q) at=$&settled > /dev/null
meas tran qb0_4 find v(xcolumn0.xcell4.qb) at=$&settled > /dev/null
meas tran q0_5 find v(xcolumn0.xcell5.q) at=$&settled > /dev/null
meas tran qb0_5 find v(xcolumn0.xcell5.qb) at=$&settled > /dev/null
meas tran q0_6 find v(xcolumn0.xcell6.q) at=$&settled > /dev/null
meas tran qb0_6 find v(xcolumn0.xcell6.qb) at=$&settled > /dev/null
meas tran q0_7 find v(xcolumn0.xcell7.q) at=$&settled > /dev/null
meas tran qb0_7 find v(xcolumn0.xcell7.qb) at=$&settled > /dev/null
meas tran q0_8 find v(xcolumn0.xcell8.q) at=$&settled > /dev/null
meas tran qb0_8 find v(xcolumn0.xcell8.qb) at=$&settled > /dev/null
meas tran q0_9 find v(xcolumn0.xcell9.q) at=$&settled > /dev/null
meas tran qb0_9 find v(xcolumn0.xcell9.qb) at=$&settled > /dev/null
meas tran q0_10 find v(xcolumn0.xcell10.q) at=$&settled > /dev/null
meas tran qb0_10 find v(xcolumn0.xcell10.qb) at=$&settled > /dev/null
meas tran q0_11 find v(xcolumn0.xcell11.q) at=$&settled > /dev/null
meas tran qb0_11 find v(xcolumn0.xcell11.qb) at=$&settled > /dev/null
meas tran q0_12 find v(xcolumn0.xcell12.q) at=$&settled > /dev/null
meas tran qb0_12 find v(xcolumn0.xcell12.qb) at=$&settled > /dev/null
meas tran q0_13 find v(xcolumn0.xcell13.q) at=$&settled > /dev/null
meas tran qb0_13 find v(xcolumn0.xcell13.qb) at=$&settled > /dev/null
meas tran q0_14 find v(xcolumn0.xcell14.q) at=$&settled > /dev/null
meas tran qb0_14 find v(xcolumn0.xcell14.qb) at=$&settled > /dev/null
meas tran q0_15 find v(xcolumn0.xcell15.q) at=$&settled > /dev/null
meas tran qb0_15 find v(xcolumn0.xcell15.qb) at=$&settled > /dev/null
* A cell counts as read only with q and qb at least half a supply apart.
foreach column 1 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let state = q{$column}_{$row} - qb{$column}_{$row}
    if $row = 7
      let expected = $column
    else
      let expected = 1 - ($row % 2)
    end
    let good = (expected = 1 and state gt threshold) or (expected = 0 and state lt -threshold)
    if good = 0
      if $row = 7
        let failures = failures + 1
      else
        let upsets = upsets + 1
      end
    end
  end
end
echo "failures = $&failures"
echo "upsets = $&upsets"
.endc

.end
