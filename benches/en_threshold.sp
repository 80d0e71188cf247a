caebuf EN threshold, slow ramp of EN up and down
.include ../spice/caebuf.spice
.include application.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable ramps over 1 ms to VDD and back, 1.8 mV/us at tt. The switch is read from IREF, not
* from the supply current, which the shoot-through of the pin buffers near their threshold moves
ven en_source 0 pwl(0 0 20u 0 1020u {vdd} 1040u {vdd} 2040u 0 2060u 0)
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
save en iref
tran 100n 2060u 0 200n

* IREF with EN at each rail, and the level half-way between them
let off_v = -1
let on_v = -1
meas tran off_v avg v(iref) from=10u to=20u
meas tran on_v avg v(iref) from=1030u to=1040u
let middle_v = (off_v + on_v)/2

* a failed measure leaves -1 s, before the run began
let rise_s = -1
let fall_s = -1
meas tran rise_s when v(iref)=$&middle_v rise=1 td=20u
meas tran fall_s when v(iref)=$&middle_v fall=1 td=1040u
let en_rise_v = -1
let en_fall_v = -1
if rise_s > 20u & rise_s < 1020u & fall_s > 1040u & fall_s < 2040u
  meas tran en_rise_v find v(en) at=$&rise_s
  meas tran en_fall_v find v(en) at=$&fall_s
end

* sleep clamps IREF to VSS, so the pin must rise by 0.2 V or more as the macro wakes
if off_v >= 0 & on_v - off_v > 0.2 & en_rise_v > 0 & en_fall_v > 0
  print en_rise_v en_fall_v
end
.endc

.end
