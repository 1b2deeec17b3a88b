buffer: loop gain with the ladder load, tail headroom, and wake-up from a discharged VBOT
.include ../ip/buffer.sp
.include ../ip/ladder.sp
.include host.sp

VDD VDD 0 {vdd}

* The AC solution with KLU came out broken at sf (loop gain -117 dB), so this bench keeps Sparse 1.3.
.option sparse

* The loop is broken at the amplifier's inverting input. The inductor closes it
* for the operating point, and the AC source drives the input through the capacitor.
VIN vin_host 0 {0.55*vdd}
RIN vin_host VIN 10k $ sample switch and wire
CIN VIN 0 100f $ hold capacitor
VEN en_host 0 {vdd}
REN en_host EN 1k
XAMP VIN FB VBOT EN VBN VDD 0 buffer_amplifier
LBREAK VBOT FB 1g
CINJECT INJECT FB 1
VAC INJECT 0 dc 0 ac 1
VENB enb_host 0 0
RENB enb_host ENB 1k
XLADDER ENB VBOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VDD 0 ladder

* Bias load: fourteen comparator preamps, and seven preamps and one tap-copy
* unit in each of the two copies of the column path.
XT1 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT2 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT3 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT4 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT5 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT6 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT7 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT8 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT9 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT10 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT11 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT12 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT13 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT14 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT15 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT16 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT17 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT18 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT19 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT20 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT21 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT22 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT23 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT24 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT25 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT26 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT27 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT28 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT29 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u
XT30 VDD VBN 0 0 sg13_lv_nmos w=1u l=2u

* Closed loop for the wake-up: EN rises at 10 ns with VBOT discharged.
VWIN win_host 0 {0.55*vdd}
RWIN win_host WVIN 10k $ sample switch and wire
CWIN WVIN 0 100f $ hold capacitor
VWEN wen_host 0 pwl(0 0 10n 0 10.05n {vdd})
XDWEN wen_host WEN VDD 0 hostdrv
VWENB wenb_host 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
XDWENB wenb_host WENB VDD 0 hostdrv
XBUFFER WVIN WVBOT WEN WVBN VDD 0 buffer
XWLADDER WENB WVBOT WTAP1 WTAP2 WTAP3 WTAP4 WTAP5 WTAP6 VDD 0 ladder
XW1 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW2 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW3 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW4 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW5 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW6 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW7 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW8 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW9 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW10 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW11 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW12 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW13 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW14 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW15 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW16 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW17 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW18 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW19 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW20 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW21 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW22 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW23 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW24 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW25 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW26 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW27 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW28 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW29 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
XW30 VDD WVBN 0 0 sg13_lv_nmos w=1u l=2u
.ic v(WVBOT)=0 v(WTAP1)=0 v(WTAP2)=0 v(WTAP3)=0 v(WTAP4)=0 v(WTAP5)=0 v(WTAP6)=0

.control
set num_threads=1
save v(vbot) v(fb) v(vin) v(vbn) v(xamp.tail) v(wvbot)

* operating point: input pair tail headroom, systematic offset
op
let tail_v = v(xamp.tail)
let offset_mv = 1000 * (v(vbot) - v(vin))
let vbn_v = v(vbn)
echo "tail_v = $&tail_v"
echo "offset_mv = $&offset_mv"
echo "vbn_v = $&vbn_v"

* loop gain
ac dec 20 1 10g
let loop = -v(vbot) / v(fb)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
let ugf = -1
let phase_at_ugf = 1
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
echo "dc_gain_db = $&dc_gain_db"
if ugf > 0
  let ugf_hz = ugf
  let phase_margin_deg = 180 + phase_at_ugf
  echo "ugf_hz = $&ugf_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no unity-gain crossing"
end

* wake-up: time from EN to VBOT within 10 mV of its final value
tran 100p 200n
let final = v(wvbot)[length(v(wvbot)) - 1]
let error = abs(v(wvbot) - final)
let t_settle = 0
meas tran t_settle when error=0.01 cross=last
let wake_vbot_v = final
echo "wake_vbot_v = $&wake_vbot_v"
if t_settle > 10n
  let wake_ns = 1e9 * (t_settle - 10n)
  echo "wake_ns = $&wake_ns"
else
  echo "VBOT never came within 10 mV"
end
.endc

.end
