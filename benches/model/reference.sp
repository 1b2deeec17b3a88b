* model: window length, replica bitline, held level and ladder taps in steady operation
.include $ROOT/benches/host.sp

VDD VDD 0 {vdd}

* Trapezoidal integration, as in the mac bench; the model's ss runs (nominal and two samples) were
* checked with it.
.option method=trap

* host: 50 MHz clock rising at 5 ns + 20 ns n, enabled from the start, no writes
VCLK clk_host 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XDCLK clk_host CLK VDD 0 hostdrv
VEN en_host 0 {vdd}
XDEN en_host EN VDD 0 hostdrv
VWE we_host 0 0
XDWE we_host WE VDD 0 hostdrv

* precharge gates of the column path, so that PREB has the slice's load
XPL1 PREB VDD VDD precharge
XPL2 PREB VDD VDD precharge
XPL3 PREB VDD VDD precharge
XPL4 PREB VDD VDD precharge
XPL5 PREB VDD VDD precharge
XPL6 PREB VDD VDD precharge
XPL7 PREB VDD VDD precharge

XCTRL CLK EN WE VBN PREB WIN SMP STB WPL WEN NGND BST ENA ENAB FOOT OFF VWL VDD 0 ctrl
* the sixteen row drivers load WIN as in the column path
XWL0 0 0 WIN 0 OFF RWL0 WWL0 VWL 0 wldrv
XWL1 0 0 WIN 0 OFF RWL1 WWL1 VWL 0 wldrv
XWL2 0 0 WIN 0 OFF RWL2 WWL2 VWL 0 wldrv
XWL3 0 0 WIN 0 OFF RWL3 WWL3 VWL 0 wldrv
XWL4 0 0 WIN 0 OFF RWL4 WWL4 VWL 0 wldrv
XWL5 0 0 WIN 0 OFF RWL5 WWL5 VWL 0 wldrv
XWL6 0 0 WIN 0 OFF RWL6 WWL6 VWL 0 wldrv
XWL7 0 0 WIN 0 OFF RWL7 WWL7 VWL 0 wldrv
XWL8 0 0 WIN 0 OFF RWL8 WWL8 VWL 0 wldrv
XWL9 0 0 WIN 0 OFF RWL9 WWL9 VWL 0 wldrv
XWL10 0 0 WIN 0 OFF RWL10 WWL10 VWL 0 wldrv
XWL11 0 0 WIN 0 OFF RWL11 WWL11 VWL 0 wldrv
XWL12 0 0 WIN 0 OFF RWL12 WWL12 VWL 0 wldrv
XWL13 0 0 WIN 0 OFF RWL13 WWL13 VWL 0 wldrv
XWL14 0 0 WIN 0 OFF RWL14 WWL14 VWL 0 wldrv
XWL15 0 0 WIN 0 OFF RWL15 WWL15 VWL 0 wldrv
XWLCOPY VDD 0 WIN 0 OFF WINC WWLC VWL 0 wldrv
XTRIM 0 0 0 WINC TRIMOUT VDD 0 trimdac
CTRIMOUT TRIMOUT 0 300f $ converter input, stands in for the column path
XREPLICA PREB WINC SMP VBN FOOT VWL OFF VH VDD 0 replica
.param bottom={0.566*vdd}

* enabled from the start
* ctrl's enable flop starts set, so the replica is never sampled in power-down, where SMP and the precharge pull the
* hold capacitor to VDD and it then takes ten cycles to come down. The delay line starts at its clock-low values, and
* the nodes that the enabled, clock-low state leaves floating (both bitline copies and their converter inputs) at
* VDD, since without them the operating point fails at ss.
.ic v(xctrl.enq)={vdd} v(xctrl.xfen.s1)=0
.ic v(xctrl.xd03.n)={vdd} v(xctrl.xd05.n)={vdd} v(xctrl.xd15.n)={vdd} v(xctrl.xd20.n)={vdd} v(xctrl.xd21.n)={vdd}
.ic v(xctrl.xd30.n)={vdd} v(xctrl.xd33.n)={vdd} v(xctrl.xd38.n)={vdd} v(xctrl.xtrd.n)={vdd} v(xctrl.xbsd.n)=0
.ic v(xctrl.tbl)={vdd} v(xctrl.xtbload.conv)={vdd} v(xreplica.rbl)={vdd} v(xreplica.xload.conv)={vdd}
.ic v(idle)={vdd} v(xidle.conv)={vdd}
.ic v(vh)={bottom} v(vbot)={bottom} v(tap1)={vdd-(vdd-bottom)/7} v(tap2)={vdd-2*(vdd-bottom)/7}
.ic v(tap3)={vdd-3*(vdd-bottom)/7} v(tap4)={vdd-4*(vdd-bottom)/7} v(tap5)={vdd-5*(vdd-bottom)/7}
.ic v(tap6)={vdd-6*(vdd-bottom)/7}
* An idle copy of the column path settles at the supply plus the whole precharge
* pedestal, which is still rising when the window opens.
XIDLE IDLE PREB VBN VWL OFF VDD 0 rblload
XBUFFER VH VBOT ENA VBN VDD 0 buffer
XLADDER ENAB VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDD 0 ladder

.save v(vdd) v(clk) v(win) v(winc) v(idle) v(smp) v(stb) v(xreplica.rbl) v(vh) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(vbot)

.control
set num_threads=1
* The hold capacitor and the ladder start near the plan's VBOT. The held level of the seventh cycle, which is read,
* was within 0.7 mV of the tenth at all five corners.
tran 200p 145n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran window trig v(winc) val=half rise=7 targ v(winc) val=half fall=7
meas tran twindow when v(win)=half rise=7
let tpedestal = twindow - 0.05n
meas tran start find v(xreplica.rbl) at=tpedestal
meas tran tsample when v(smp)=half rise=7
let tbefore = tsample - 0.02n
meas tran evaluated find v(xreplica.rbl) at=tbefore
meas tran tstrobe when v(stb)=half rise=7
meas tran twinend when v(win)=half fall=7
let hold = tstrobe - twinend
meas tran held find v(vh) at=tstrobe
let tidle = tstrobe - 0.1n
meas tran idle find v(idle) at=tidle
meas tran tap1 find v(tap1) at=tstrobe
meas tran tap2 find v(tap2) at=tstrobe
meas tran tap3 find v(tap3) at=tstrobe
meas tran tap4 find v(tap4) at=tstrobe
meas tran tap5 find v(tap5) at=tstrobe
meas tran tap6 find v(tap6) at=tstrobe
meas tran bottom find v(vbot) at=tstrobe
let tprevious = tstrobe - 20n
meas tran previous find v(vh) at=tprevious
echo "reference $&supply $&window $&start $&idle $&evaluated $&held $&previous"
echo "taps $&tap1 $&tap2 $&tap3 $&tap4 $&tap5 $&tap6 $&bottom"
echo "hold $&hold"
.endc
