caebuf slew rate, inverting 1 V step both ways into 10 pF
.include ../spice/caebuf.spice
.include application.spice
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

* OUT falls from 1.4 V to 0.4 V at 1 us and rises back at 4 us, the ends of the ADC's 1 V range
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

* levels held before each edge
let out_low = -1
let out_high = -1
meas tran out_high find v(out) at=0.99u
meas tran out_low find v(out) at=3.99u
let level_20 = out_low + 0.2*(out_high - out_low)
let level_80 = out_low + 0.8*(out_high - out_low)

* a failed measure leaves -1 s, before the run began
let rise_20 = -1
let rise_80 = -1
let fall_80 = -1
let fall_20 = -1
meas tran fall_80 when v(out)=$&level_80 fall=1 td=1u
meas tran fall_20 when v(out)=$&level_20 fall=1 td=1u
meas tran rise_20 when v(out)=$&level_20 rise=1 td=4u
meas tran rise_80 when v(out)=$&level_80 rise=1 td=4u
if out_high - out_low > 0.9 & fall_80 > 1u & fall_20 > fall_80 & rise_20 > 4u & rise_80 > rise_20
  let slew_rise_v_us = 0.6*(out_high - out_low)/(rise_80 - rise_20)/1e6
  let slew_fall_v_us = 0.6*(out_high - out_low)/(fall_20 - fall_80)/1e6
  print slew_rise_v_us slew_fall_v_us
end
.endc

.end
