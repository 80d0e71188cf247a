caebuf_bias unit currents into cascoded loads at mid-rail
.include ../../spice/caebuf_bias.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* mode
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k

xdut vdd 0 iref vbn vbnc vbp vbpc fast caebuf_bias

* next stage, one cascoded nmos unit and one cascoded pmos unit
vmid mid 0 {vdd/2}
xsink sink_source vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsinkc sink_drain vbnc sink_source 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsink mid sink_drain 0
xsource source_drain_inner vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsourcec source_drain vbpc source_drain_inner vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsource source_drain mid 0

.control
set num_threads=1
save i(vsink) i(vsource) sink_source
tran 10n 10u
let isink_a = 0
let isource_a = 0
let vds_sink_v = 0
meas tran isink_a avg i(vsink) from=9u to=10u
meas tran isource_a avg i(vsource) from=9u to=10u
meas tran vds_sink_v avg v(sink_source) from=9u to=10u
if isink_a > 0 & isource_a > 0
  let isink_ua = isink_a*1e6
  let isource_ua = isource_a*1e6
  print isink_ua isource_ua vds_sink_v
end
.endc

.end
