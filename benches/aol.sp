caebuf open-loop gain across the output range, 100 kohm to VDD/2
.include ../spice/caebuf.spice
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

* load to mid-rail, taken as VDD/2 so that it follows the corner
vmid mid 0 {vdd/2}
rload out mid 100k
cload out 0 10p

* bench servo
* its gain of 100 holds OUT within 0.1 mV of the target at DC for an input
* offset up to 10 mV, and the 1e9 s low-pass opens the servo loop for the
* 1 Hz small-signal run
vtarget target 0 0.9
* the drive is limited to 100 mV to rule out false operating points with INP
* at kilovolts and OUT railed; a gain of 1e3 left gmin and source stepping to
* fail on the extracted core at ss, -40 C, and the transient fallback of the
* operating point then stopped with the servo capacitor uncharged and OUT railed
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
save out inp inn vdd

* loop vectors live in the constant plot so that they outlast each analysis
let supply = 0
let target_v = 0.15
let points = 0
let worst_error_v = 0
let gain_min_db = 1000
let targets = 0
let gains = 0

op
let supply = v(vdd)
* one slot more than the sweep can reach, trimmed to the points run below
let targets = vector(floor((supply - 0.3)/0.05) + 2)
let gains = vector(floor((supply - 0.3)/0.05) + 2)
while target_v < supply - 0.15 + 1e-6
  alter vtarget dc = target_v
  op
  let error_v = abs(v(out) - target_v)
  if error_v > worst_error_v
    let worst_error_v = error_v
  end
  ac lin 1 1 1
  let gain_db = db(v(out)/(v(inp) - v(inn)))
  if gain_db < gain_min_db
    let gain_min_db = gain_db
  end
  let targets[points] = target_v
  let gains[points] = gain_db
  let points = points + 1
  let target_v = 0.15 + points*0.05
end

* print nothing when the servo missed a target or the sweep fell short
if worst_error_v < 5e-3 & points = floor((supply - 0.3)/0.05 + 1e-6) + 1
  print gain_min_db

  * gain curve for the datasheet
  setplot new
  let target = targets[0,points-1]
  let gain_db = gains[0,points-1]
  write aol.raw target gain_db
end
.endc

.end
