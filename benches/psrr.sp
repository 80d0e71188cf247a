caebuf supply rejection from VDD, application circuit at rest
.include ../spice/caebuf.spice
.include application.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

* supply with the ripple, reference current from a quiet supply
vdd vdd 0 dc {vdd} ac 1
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
save out
ac dec 10 100 1meg
let gain_db = db(v(out))

* a failed measure leaves 1000 dB, which no reading reaches
let gain_1k_db = 1000
let gain_100k_db = 1000
meas ac gain_1k_db find gain_db at=1k
meas ac gain_100k_db find gain_db at=100k
if gain_1k_db < 1000 & gain_100k_db < 1000
  let psrr_1k_db = -gain_1k_db
  let psrr_100k_db = -gain_100k_db
  print psrr_1k_db psrr_100k_db
end
.endc

.end
