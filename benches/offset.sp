caebuf input offset, unity-gain follower at 0.9 V
.include ../spice/caebuf.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable and input
ven en_source 0 {vdd}
ren en_source en 1k

* mode
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k
vin in_source 0 0.9
rin in_source inp 1k

xdut vdd 0 inp out out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
save out inp
tran 10n 5u
let difference = v(out) - v(inp)
let vos_v = 1
meas tran vos_v avg difference from=4u to=5u
if abs(vos_v) < 0.5
  let vos_mv = vos_v*1e3
  print vos_mv
end
.endc

.end
