caebuf large steps, inverting gain of -1 with 0.5 V steps over both halves of the ADC range into 10 pF
.include ../../spice/caebuf.spice
.include ../application.spice
.param vdd=1.8

* supplies and reference current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
iref bias_supply iref 1u

* enable and reference
ven en_source 0 {vdd}
ren en_source en 1k
vref ref_source 0 0.9
rref ref_source vref 1k

* OUT steps by 0.5 V, the step of the settling row, between 0.4, 0.9 and 1.4 V,
* the ends and the middle of the ADC's 1 V range, so that the judged step from
* 0.65 V to 1.15 V is not among them
vsrc vsrc 0 pwl(0 1.4 1u 1.4 1.01u 0.9 4u 0.9 4.01u 0.4 7u 0.4 7.01u 0.9 10u 0.9 10.01u 1.4)
rsrc vsrc input 1k

xapp input inn out vref application
xdut vdd 0 vref inn out en iref caebuf
cload out 0 10p

.control
set num_threads=1
set filetype=binary
save out vsrc vref
tran 5n 13u 0 10n
write slew.raw out vsrc vref
.endc

.end
