caebuf_classab output idle current and replica levels
.include ../../spice/caebuf_bias.spice
.include ../../spice/caebuf_classab.spice
.param vdd=1.8 ibranch=1.3u

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u
xbias vdd 0 iref vbn vbnc vbp vbpc 0 caebuf_bias

* the folded branches of caebuf_rfc, 1.3 uA each at tt
va a 0 {vdd - 0.35}
ib b 0 {ibranch}
ivgn vgn 0 {ibranch}

* bench servo on T in place of the first stage, which in the amplifier moves T until
* the output devices carry equal currents into the held output
bt t 0 v = {vdd - 0.35} + 1e9*i(vout)

xdut vdd 0 vbn vbnc vbp vbpc a b t vgp vgn vabp vabn caebuf_classab

* next stage, the output devices
xmp out vgp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xmn out vgn mn_source 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
vmn mn_source 0 0
vout out 0 {vdd/2}

.control
set num_threads=1
op
let idle_ua = i(vmn)*1e6
let vabp_v = v(vabp)
let vdd_t_v = v(vdd) - v(t)
let tvgn_v = v(t) - v(vgn)
* print nothing unless the servo balanced the output devices
if abs(i(vout)) < 1e-8 & idle_ua > 0
  print idle_ua vabp_v vdd_t_v tvgn_v
end
.endc

.end
