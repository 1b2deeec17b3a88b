nbl: one column, negative-bitline undershoot for each written value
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
Vwen wen_in 0 pulse(0 {vdd} 0.275n 50p 50p 3.45n 20n)
Vwpl wpl_in 0 pulse(0 {vdd} 0.475n 50p 50p 2.45n 20n)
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
save v(xcolumn.wbl) v(xcolumn.wblb)
run

* lowest low bitline, WBLB in the write of 1, WBL in the write of 0
meas tran low1 min v(xcolumn.wblb) from=0 to=20n > /dev/null
meas tran low0 min v(xcolumn.wbl) from=20n to=40n > /dev/null
let undershoot1 = low1 * 1e3
let undershoot0 = low0 * 1e3
echo "undershoot_mv = $&undershoot1"
echo "undershoot_mv = $&undershoot0"
.endc

.end
