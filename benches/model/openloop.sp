caebuf open-loop response in the application's load, OUT held at 0.9 V
.include ../../spice/caebuf.spice
.include ../application.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable
ven en_source 0 {vdd}
ren en_source en 1k

* mode
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k

* the application's load: 10 pF and the feedback path through both resistors and
* the 1 kohm source to the 0.9 V reference, with the far node left off INN
vmid mid 0 0.9
rsource mid input 1k
xload input far out mid application
cload out 0 10p

* the same resistors from 1 V to ground, to read their value at this corner
vprobe probe_top 0 1
xprobe probe_top probe_middle 0 mid application

* bench servo as in the gain bench, holding OUT at 0.9 V
vtarget target 0 0.9
bservo servo_drive 0 v = 0.1*tanh(1e3*(v(target) - v(out)))
rservo servo_drive servo 1g
cservo servo 0 1

* inverting input at 0.9 V, servo and test signal on the non-inverting one
vcm cm_source 0 0.9
rinn cm_source inn 1k
einp inp_drive cm_source servo 0 1
vtest inp_test inp_drive dc 0 ac 1
rinp inp_test inp 1k

xdut vdd 0 inp inn out en iref fast caebuf

.control
set num_threads=1
set filetype=binary
save out inp inn vprobe#branch

op
let vos_mv = 1e3*(v(inp) - v(inn))
let resistor_kohm = -1/(2*vprobe#branch)/1e3
if abs(v(out) - 0.9) < 1e-3
  print vos_mv resistor_kohm
end

ac dec 20 1 1g
let gain = v(out)/(v(inp) - v(inn))
write openloop.raw gain
.endc

.end
