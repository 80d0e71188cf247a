caebuf slew rates, inverting gain of -1 with a 1 V step both ways into 10 pF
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

* OUT swings between 1.4 V and 0.4 V, the ends of the ADC's 1 V range
vsrc vsrc 0 pwl(0 0.4 1u 0.4 1.01u 1.4 4u 1.4 4.01u 0.4)
rsrc vsrc input 1k

xapp input inn out vref application
xdut vdd 0 vref inn out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
set filetype=binary
save out vsrc vref
tran 5n 7u 0 10n
write slew.raw out vsrc vref
.endc

.end
