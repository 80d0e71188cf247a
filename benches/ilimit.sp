caebuf output current limit, OUT held 0.15 V from each rail
.include ../spice/caebuf.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0
* INN stands this far from INP, and 0.2 V already drives the output stage fully on
.param overdrive=0.3

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable held high
ven en_source 0 {vdd}
ren en_source en 1k

* mode
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k

* open loop, INP at the reference and INN driven below it, then above it at 5 us
vinp inp_source 0 0.9
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {0.9 - overdrive} 5u {0.9 - overdrive} 5.01u {0.9 + overdrive})
rinn inn_source inn 1k

* OUT held at VDD - 0.15 V while it sources, then at 0.15 V while it sinks
vhold out 0 pwl(0 {vdd - 0.15} 5u {vdd - 0.15} 5.01u 0.15)

xdut vdd 0 inp inn out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
save vhold#branch
tran 10n 10u

* current out of the macro into the source is positive; a failed measure leaves 0
let source_a = 0
let source_early_a = 0
let sink_a = 0
let sink_early_a = 0
meas tran source_a avg vhold#branch from=4.5u to=5u
meas tran source_early_a avg vhold#branch from=3.5u to=4u
meas tran sink_a avg vhold#branch from=9.5u to=10u
meas tran sink_early_a avg vhold#branch from=8.5u to=9u

* each current must have settled within 1% a microsecond before its window
if source_a > 0 & sink_a < 0 & abs(source_early_a/source_a - 1) < 0.01 & abs(sink_early_a/sink_a - 1) < 0.01
  let source_ma = source_a*1e3
  let sink_ma = -sink_a*1e3
  print source_ma sink_ma
end
.endc

.end
