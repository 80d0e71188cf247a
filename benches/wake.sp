caebuf wake-up from EN, output moving 0.5 V into 10 pF
.include ../spice/caebuf.spice
.include application.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0
* OUT level in sleep; the output moves to 1.8 - vstart
.param vstart=0.65

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
* assumes the system starts the reference ahead of EN, so it already runs when EN rises
iref bias_supply iref 1u

* enable rises at 2 us with a 10 ns edge
ven en_source 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_source en 1k

* mode
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k

* reference and input
vref ref_source 0 0.9
rref ref_source vref 1k
* held at vstart, which the feedback network passes to OUT in sleep
vsrc vsrc 0 {vstart}
rsrc vsrc input 1k

xapp input inn out vref application
xdut vdd 0 vref inn out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
set filetype=binary
save out en vsrc vref
tran 5n 25u 0 20n
write wake.raw out en vsrc vref
.endc

.end
