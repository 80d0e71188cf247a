caebuf_output miller branches, capacitance and nulling resistance at 1 MHz
.include ../../spice/caebuf_output.spice
.param vdd=1.8
* 1 for the fast mode
.param fast=0

vdd vdd 0 {vdd}

* output held at mid-rail, both output devices off so that only the branches conduct
vout out 0 {vdd/2}
vgp vgp 0 {vdd}
vt t 0 {vdd - 0.35} ac 1
vgn vgn 0 0 ac 1

* mode, through 1 kohm
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k

xdut vdd 0 t vgp vgn out fast caebuf_output

.control
set num_threads=1
save i(vt) i(vgn)
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let zp = -1/i(vt)
let zn = -1/i(vgn)
let rzp_kohm = real(zp)/1e3
let rzn_kohm = real(zn)/1e3
let ccp_pf = -1/(omega*imag(zp))*1e12
let ccn_pf = -1/(omega*imag(zn))*1e12
print rzp_kohm rzn_kohm ccp_pf ccn_pf
.endc

.end
