caebuf inverting step, 0.25 V both ways into 10 pF
.include ../../spice/caebuf.spice
.include ../application.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable and reference
ven en_source 0 {vdd}
ren en_source en 1k

* mode
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k
vref ref_source 0 0.9
rref ref_source vref 1k

* the judged step at half its height, about the same middle level
vsrc vsrc 0 pwl(0 0.775 1u 0.775 1.01u 1.025 6.5u 1.025 6.51u 0.775)
rsrc vsrc input 1k

xapp input inn out vref application
xdut vdd 0 vref inn out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
set filetype=binary
save out vsrc vref
* cap the step at 20 ns so that the 0.5 mV band is resolved on the settling tail
tran 5n 12u 0 20n
write small_step.raw out vsrc vref
.endc

.end
