caebuf quiescent supply current, application circuit at rest
.include ../spice/caebuf.spice
.include application.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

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

* reference and input at rest
vref ref_source 0 0.9
rref ref_source vref 1k
vsrc vsrc 0 0.9
rsrc vsrc input 1k

xapp input inn out vref application
xdut vdd 0 vref inn out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
save i(vdd) iref
tran 10n 10u
let ivdd_a = 1
meas tran ivdd_a avg i(vdd) from=9u to=10u
* the source sinks what the macro draws, so a valid reading is negative
if ivdd_a < 0
  let iq_ua = -ivdd_a*1e6
  print iq_ua
end

* reference pin voltage
let iref_v = -1
meas tran iref_v avg v(iref) from=9u to=10u
if iref_v > 0
  print iref_v
end
.endc

.end
