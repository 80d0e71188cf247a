caebuf mode change, FAST toggled both ways while OUT holds a level into 10 pF
.include ../spice/caebuf.spice
.include application.spice
.param vdd=1.8
* input level; OUT holds 1.8 - vin
.param vin=0.65

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable and reference
ven en_source 0 {vdd}
ren en_source en 1k
vref ref_source 0 0.9
rref ref_source vref 1k

* FAST rises from 5 us and falls from 30 us, each edge taking edge
.param edge=10n
vfast fast_source 0 pwl(0 0 5u 0 {5u + edge} {vdd} 30u {vdd} {30u + edge} 0)
rfast fast_source fast 1k

vsrc vsrc 0 {vin}
rsrc vsrc input 1k

xapp input inn out vref application
xdut vdd 0 vref inn out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
set filetype=binary
save out fast
tran 5n 55u 0 20n
write mode.raw out fast
.endc

.end
