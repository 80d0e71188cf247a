caebuf FAST threshold, slow ramp of FAST to the other mode and back
.include ../spice/caebuf.spice
.include application.spice
.param vdd=1.8
* 1 for the fast mode, the mode that the ramp starts from
.param fast=0

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable held high
ven en_source 0 {vdd}
ren en_source en 1k

* mode ramps over 1 ms to the other rail and back, 1.8 mV/us at tt. The switch is read from
* IREF, not from the supply current, which the shoot-through of the mode buffers near their
* threshold moves by as much as the mode does at ff_hot
vfast fast_source 0 pwl(0 {fast*vdd} 20u {fast*vdd} 1020u {(1 - fast)*vdd} 1040u {(1 - fast)*vdd} 2040u {fast*vdd} 2060u {fast*vdd})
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
save fast iref
tran 100n 2060u 0 200n

* IREF in the starting mode and in the other, and the level half-way between them
let start_v = -1
let other_v = -1
let start_fast_v = -1
let other_fast_v = -1
meas tran start_v avg v(iref) from=10u to=20u
meas tran other_v avg v(iref) from=1030u to=1040u
meas tran start_fast_v find v(fast) at=20u
meas tran other_fast_v find v(fast) at=1030u
let middle_v = (start_v + other_v)/2

* a failed measure leaves -1 s, before the run began
let out_s = -1
let back_s = -1
meas tran out_s when v(iref)=$&middle_v cross=1 td=20u
meas tran back_s when v(iref)=$&middle_v cross=1 td=1040u
let out_v = -1
let back_v = -1
if out_s > 20u & out_s < 1020u & back_s > 1040u & back_s < 2040u
  meas tran out_v find v(fast) at=$&out_s
  meas tran back_v find v(fast) at=$&back_s
end

* the fast mode runs the reference through one of its two fingers, so IREF must stand
* 10 mV or more higher there
let fast_rise_v = -1
let fast_fall_v = -1
if start_v > 0 & other_v > 0 & out_v > 0 & back_v > 0
  if other_fast_v > start_fast_v & other_v - start_v > 0.01
    let fast_rise_v = out_v
    let fast_fall_v = back_v
  end
  if other_fast_v < start_fast_v & start_v - other_v > 0.01
    let fast_rise_v = back_v
    let fast_fall_v = out_v
  end
end
if fast_rise_v > 0 & fast_fall_v > 0
  print fast_rise_v fast_fall_v
end
.endc

.end
