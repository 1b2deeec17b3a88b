write: one column, NBL write of one row to 1 and back to 0
.include ../ip/bitcell.sp
.include ../ip/nbl.sp
.include ../ip/precharge.sp
.include ../ip/wldrv.sp
.include ../ip/column.sp

VDD vdd 0 {vdd}

* phase buffer standing in for ctrl
.subckt phase IN OUT VDD VSS
XMP1 mid IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ first stage
XMN1 mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage
XMP2 OUT mid VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ drives a line across 16 columns
XMN2 OUT mid VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ drives a line across 16 columns
.ends phase

* write phases, 20 ns cycle
* The wordline gets 2 ns here, the shortest pulse ctrl may give, not the nominal 2.5 ns.
Vwen wen_in 0 pulse(0 {vdd} 0.275n 50p 50p 3.45n 20n)
Vwpl wpl_in 0 pulse(0 {vdd} 0.475n 50p 50p 1.95n 20n)
Vngnd ngnd_in 0 pulse({vdd} 0 1.475n 50p 50p 1.75n 20n)
Vbst bst_in 0 pulse({vdd} 0 1.675n 50p 50p 1.75n 20n)
Vdata d_in 0 pwl(0 {vdd} 19.975n {vdd} 20.025n 0)
Xwen wen_in wen vdd 0 phase
Xwpl wpl_in wpl vdd 0 phase
Xngnd ngnd_in ngnd vdd 0 phase
Xbst bst_in bst vdd 0 phase
Xdata d_in d vdd 0 phase

* the other 15 write drivers on the phase lines
Cload_wen wen 0 60f $ 15 x 4 fF of gates
Cload_ngnd ngnd 0 40f $ 15 ground switch gates
Cload_bst bst 0 30f $ 15 boost buffer inputs

* wordline drivers, row 7 selected
Xdriver0 0 0 0 wpl rwl0 wwl0 vdd 0 wldrv
Xdriver1 0 0 0 wpl rwl1 wwl1 vdd 0 wldrv
Xdriver2 0 0 0 wpl rwl2 wwl2 vdd 0 wldrv
Xdriver3 0 0 0 wpl rwl3 wwl3 vdd 0 wldrv
Xdriver4 0 0 0 wpl rwl4 wwl4 vdd 0 wldrv
Xdriver5 0 0 0 wpl rwl5 wwl5 vdd 0 wldrv
Xdriver6 0 0 0 wpl rwl6 wwl6 vdd 0 wldrv
Xdriver7 0 vdd 0 wpl rwl7 wwl7 vdd 0 wldrv
Xdriver8 0 0 0 wpl rwl8 wwl8 vdd 0 wldrv
Xdriver9 0 0 0 wpl rwl9 wwl9 vdd 0 wldrv
Xdriver10 0 0 0 wpl rwl10 wwl10 vdd 0 wldrv
Xdriver11 0 0 0 wpl rwl11 wwl11 vdd 0 wldrv
Xdriver12 0 0 0 wpl rwl12 wwl12 vdd 0 wldrv
Xdriver13 0 0 0 wpl rwl13 wwl13 vdd 0 wldrv
Xdriver14 0 0 0 wpl rwl14 wwl14 vdd 0 wldrv
Xdriver15 0 0 0 wpl rwl15 wwl15 vdd 0 wldrv

Xcolumn wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 d wen ngnd bst 0 rbl vdd 0 column

* the other 15 cells of the selected row, written to 1
Xload1 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload2 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload3 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload4 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload5 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload6 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload7 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload8 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload9 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload10 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload11 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload12 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload13 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload14 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
Xload15 wwl7 rwl7 vdd 0 vdd vdd 0 bitcell
* row wires, 16 cells of 5 um at 0.15 fF/um
Cwire_wwl wwl7 0 12f
Cwire_rwl rwl7 0 12f

* even rows hold 1, odd rows 0
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0 v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)={vdd} v(xcolumn.xcell2.qb)=0 v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0 v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0 v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0 v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0 v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0 v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0 v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}

.tran 50p 40n

.control
set num_threads=1
save v(vdd) v(wwl7)
save v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell1.q) v(xcolumn.xcell1.qb) v(xcolumn.xcell2.q) v(xcolumn.xcell2.qb) v(xcolumn.xcell3.q) v(xcolumn.xcell3.qb)
save v(xcolumn.xcell4.q) v(xcolumn.xcell4.qb) v(xcolumn.xcell5.q) v(xcolumn.xcell5.qb) v(xcolumn.xcell6.q) v(xcolumn.xcell6.qb) v(xcolumn.xcell7.q) v(xcolumn.xcell7.qb)
save v(xcolumn.xcell8.q) v(xcolumn.xcell8.qb) v(xcolumn.xcell9.q) v(xcolumn.xcell9.qb) v(xcolumn.xcell10.q) v(xcolumn.xcell10.qb) v(xcolumn.xcell11.q) v(xcolumn.xcell11.qb)
save v(xcolumn.xcell12.q) v(xcolumn.xcell12.qb) v(xcolumn.xcell13.q) v(xcolumn.xcell13.qb) v(xcolumn.xcell14.q) v(xcolumn.xcell14.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
run

meas tran supply find v(vdd) at=1n > /dev/null
let threshold = 0.5 * supply
let failures = 0
let upsets = 0

* flip time
* Taken as the time q stays on its old side after WWL rises, so a cell that never flips
* reads as the whole cycle instead of failing the measure.
let below = v(xcolumn.xcell7.q) lt threshold
let above = v(xcolumn.xcell7.q) gt threshold
meas tran rise1 when v(wwl7)=$&threshold rise=1 > /dev/null
meas tran rise2 when v(wwl7)=$&threshold rise=2 > /dev/null
meas tran old1 integ below from=$&rise1 to=19n > /dev/null
meas tran old0 integ above from=$&rise2 to=39n > /dev/null
let flip1 = old1 * 1e9
let flip0 = old0 * 1e9
echo "flip_ns = $&flip1"
echo "flip_ns = $&flip0"

* stored states after each cycle
* A cell counts as read only with q and qb at least half a supply apart.
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wrong = 0
  foreach check 1 2
    if $check = 1
      meas tran q find v(xcolumn.xcell{$row}.q) at=19n > /dev/null
      meas tran qb find v(xcolumn.xcell{$row}.qb) at=19n > /dev/null
    else
      meas tran q find v(xcolumn.xcell{$row}.q) at=39n > /dev/null
      meas tran qb find v(xcolumn.xcell{$row}.qb) at=39n > /dev/null
    end
    let state = q - qb
    if $row = 7
      let expected = 2 - $check
    else
      let expected = 1 - ($row % 2)
    end
    let good = (expected = 1 and state gt threshold) or (expected = 0 and state lt -threshold)
    if good = 0
      let wrong = wrong + 1
    end
  end
  if $row = 7
    let failures = failures + wrong
  else
    let upsets = upsets + (wrong gt 0)
  end
end
echo "failures = $&failures"
echo "upsets = $&upsets"
.endc

.end
