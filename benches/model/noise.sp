* model: input noise of the comparator's preamp, from .noise in the latch's reset state
.include $ROOT/benches/host.sp

VDD VDD 0 {vdd}

* KLU breaks .noise in this ngspice, so this deck uses Sparse 1.3.
.option sparse

* The input sits at a mid tap, the latch in reset (STB low), as just before a strobe.
.param tap={0.75*vdd}

* bias as the buffer makes it
XRBIAS VDD VBN 0 rppd w=0.5u l=90u b=0 $ about 46 kOhm
XMBIAS VBN VBN 0 0 sg13_lv_nmos w=4u l=2u ng=4 $ four preamp tail units

VTAP tap_host 0 {tap}
RTAP tap_host TAP 1.3k $ ladder segment
CTAP TAP 0 1p $ tap decoupling
VIN in_host 0 {tap} ac 1
RIN in_host IN 10 $ source resistance, quiet against the preamp
XC TAP IN 0 VBN VDD OUT VDD 0 comparator
XL OUT VDD 0 hostload

.control
set num_threads=1
* The latch takes the preamp outputs as they stand at the strobe, so the whole band
* of the preamp's output pole counts. This is an estimate: ngspice has no periodic
* noise analysis, and the latch's own noise during regeneration is not in it.
noise v(xc.prep, xc.pren) vin dec 20 1k 100g
setplot noise2
let output = onoise_total^2
setplot noise1
ac lin 1 1k 1k
let gain = abs(v(xc.prep) - v(xc.pren))
echo "noise $&noise2.output $&gain"
.endc
