caebuf_rfc transconductance and slew current into a held summing node
.include ../../spice/caebuf_bias.spice
.include ../../spice/caebuf_rfc.spice
.param vdd=1.8

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u
xbias vdd 0 iref vbn vbnc vbp vbpc 0 caebuf_bias

* inputs through 1 kohm, differential drive on INP
vcm cm 0 0.9
vdiff inp_source cm dc 0 ac 1
rinp inp_source inp 1k
rinn cm inn 1k

* summing node held at mid-rail, A joined to B so that the bottom mirror sees the left branch
vt t_node 0 {vdd/2}
xdut vdd 0 inp inn vbn vbnc vbpc ab ab t_node t_node caebuf_rfc

.control
set num_threads=1
save i(vt)
* results live in the constant plot so that they outlast each analysis
let gm_us = 0
let ipos = 0
let ineg = 0
ac lin 1 1k 1k
let gm_us = abs(i(vt))*1e6
print gm_us
alter vdiff dc = 0.25
op
let ipos = i(vt)
alter vdiff dc = -0.25
op
let ineg = i(vt)
* the held node takes the imbalance, so the two ends differ in sign
if ipos*ineg < 0
  let islew_ua = min(abs(ipos), abs(ineg))*1e6
  print islew_ua
end
.endc

.end
