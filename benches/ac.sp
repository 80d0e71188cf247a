caebuf loop gain, unity-gain follower into 10 pF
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

* loop-gain probe, voltage and current injection at the same point
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

xdut vdd 0 inp inn out en iref fast caebuf
cload out 0 10p

.control
set num_threads=1
set filetype=binary
save inn out vprobe#branch

* loop vectors live in the constant plot so that they outlast each analysis
let voltage_ratio = 0
let ugb_hz = -1
let phase_deg = 1000
let plot_frequency = 0
let plot_db = 0
let plot_deg = 0

* voltage injection
ac dec 50 10 1g
let voltage_ratio = -v(out)/v(inn)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 1g
let current_ratio = i(vprobe)/(1 - i(vprobe))

* middlebrook combination
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=$&ugb_hz

* the loop must start positive and above 0 dB and must not cross 0 dB again
let frequency_hz = real(frequency)
let late = (frequency_hz gt ugb_hz) * (loop_db gt 0)
if real(loop[0]) > 0 & loop_db[0] > 0 & ugb_hz > 0 & phase_deg < 360 & vecmax(late) = 0
  let ugb_mhz = ugb_hz/1e6
  let pm_deg = 180 + phase_deg
  print ugb_mhz pm_deg

  * copy the loop curves to a new plot on a real frequency scale, because
  * ngspice writes every vector as complex when the scale is complex
  let plot_frequency = real(frequency)
  let plot_db = loop_db
  let plot_deg = loop_deg
  setplot new
  let frequency = plot_frequency
  let loop_db = plot_db
  let loop_deg = plot_deg
  write ac.raw frequency loop_db loop_deg
end
.endc

.end
