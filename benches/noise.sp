caebuf input-referred noise, unity-gain follower at 0.9 V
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
vin in_source 0 dc 0.9 ac 1
* noiseless so that the figure is the buffer's own noise, referred to INP
rin in_source inp 1k noisy=0

xdut vdd 0 inp out out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
set filetype=binary
noise v(out) vin dec 10 1 10meg
setplot noise1

* 10 kHz is the 41st point of the sweep, and the figure is read there, not interpolated
let density = inoise_spectrum[40]
if abs(frequency[40]/1e4 - 1) < 1e-9 & density > 0
  let en_nv = density*1e9
  print en_nv
  write noise.raw inoise_spectrum
end
.endc

.end
