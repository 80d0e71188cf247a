caebuf FAST threshold, slow ramp of FAST up and down
.include ../spice/caebuf.spice
.include application.spice
.param vdd=1.8

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable held high
ven en_source 0 {vdd}
ren en_source en 1k

* mode ramps over 1 ms to VDD and back, 1.8 mV/us at tt. The switch is read from IREF, not
* from the supply current, which the shoot-through of the mode buffers near their threshold moves
vfast fast_source 0 pwl(0 0 20u 0 1020u {vdd} 1040u {vdd} 2040u 0 2060u 0)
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

* IREF in each mode, and the level half-way between them
let default_v = -1
let fast_v = -1
meas tran default_v avg v(iref) from=10u to=20u
meas tran fast_v avg v(iref) from=1030u to=1040u
let middle_v = (default_v + fast_v)/2

* a failed measure leaves -1 s, before the run began
let rise_s = -1
let fall_s = -1
meas tran rise_s when v(iref)=$&middle_v rise=1 td=20u
meas tran fall_s when v(iref)=$&middle_v fall=1 td=1040u
let fast_rise_v = -1
let fast_fall_v = -1
if rise_s > 20u & rise_s < 1020u & fall_s > 1040u & fall_s < 2040u
  meas tran fast_rise_v find v(fast) at=$&rise_s
  meas tran fast_fall_v find v(fast) at=$&fall_s
end

* the fast mode runs the reference through one of its two fingers, so IREF must stand 10 mV
* or more higher there
if default_v > 0 & fast_v - default_v > 0.01 & fast_rise_v > 0 & fast_fall_v > 0
  print fast_rise_v fast_fall_v
end
.endc

.end
