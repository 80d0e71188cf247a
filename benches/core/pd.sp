caebuf_pd clamps with EN low and their release with EN high
.include ../../spice/caebuf_bias.spice
.include ../../spice/caebuf_pd.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

* supplies and a running reference, the worst case for the VBN clamp
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* mode
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k
xbias vdd 0 iref vbn vbnc vbp vbpc fast caebuf_bias

* enable low until 5 us, then high, through 1 kohm with a 10 ns edge
ven en_source 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_source en 1k

* leakage-scale loads pulling each class-ab net toward the rail its clamp does not hold
rvabp vabp 0 10meg
rt t 0 10meg
rvgp vgp 0 10meg
rvabn vabn vdd 10meg
rvgn vgn vdd 10meg
rb b vdd 10meg

xdut vdd 0 en vbn vbnc vbp vbpc vabp vabn t vgp vgn b caebuf_pd

.control
set num_threads=1
save vdd vbn vbnc vbp vbpc vabp vabn t vgp vgn b
tran 10n 12u 0 50n

* held: largest distance of a clamped net from its rail, EN low
meas tran rail find v(vdd) at=4.9u
meas tran hbn find v(vbn) at=4.9u
meas tran hbnc find v(vbnc) at=4.9u
meas tran habn find v(vabn) at=4.9u
meas tran hgn find v(vgn) at=4.9u
meas tran hb find v(b) at=4.9u
meas tran hbp find v(vbp) at=4.9u
meas tran hbpc find v(vbpc) at=4.9u
meas tran habp find v(vabp) at=4.9u
meas tran ht find v(t) at=4.9u
meas tran hgp find v(vgp) at=4.9u
let held = abs(hbn)
let held = held gt abs(hbnc) ? held : abs(hbnc)
let held = held gt abs(habn) ? held : abs(habn)
let held = held gt abs(hgn) ? held : abs(hgn)
let held = held gt abs(hb) ? held : abs(hb)
let held = held gt abs(rail - hbp) ? held : abs(rail - hbp)
let held = held gt abs(rail - hbpc) ? held : abs(rail - hbpc)
let held = held gt abs(rail - habp) ? held : abs(rail - habp)
let held = held gt abs(rail - ht) ? held : abs(rail - ht)
let held = held gt abs(rail - hgp) ? held : abs(rail - hgp)

* released: least distance of a clamped net from its rail, EN high
meas tran rbn find v(vbn) at=11.9u
meas tran rbnc find v(vbnc) at=11.9u
meas tran rabn find v(vabn) at=11.9u
meas tran rgn find v(vgn) at=11.9u
meas tran rb find v(b) at=11.9u
meas tran rbp find v(vbp) at=11.9u
meas tran rbpc find v(vbpc) at=11.9u
meas tran rabp find v(vabp) at=11.9u
meas tran rt find v(t) at=11.9u
meas tran rgp find v(vgp) at=11.9u
let released = rbn
let released = released lt rbnc ? released : rbnc
let released = released lt rabn ? released : rabn
let released = released lt rgn ? released : rgn
let released = released lt rb ? released : rb
let released = released lt rail - rbp ? released : rail - rbp
let released = released lt rail - rbpc ? released : rail - rbpc
let released = released lt rail - rabp ? released : rail - rabp
let released = released lt rail - rt ? released : rail - rt
let released = released lt rail - rgp ? released : rail - rgp
let held_mv = 1e3 * held
echo "held_mv = $&held_mv"
echo "released_v = $&released"
.endc

.end
