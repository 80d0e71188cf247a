RC stand-in for the buffer in the wake measurement
* OUT rests at vsrc while EN is low and moves to 2*vref - vsrc when EN rises, with tau = 0.4 us

ven en 0 pwl(0 0 2u 0 2.01u 1.8) ; EN rises at 2 us with a 10 ns edge
vsrc vsrc 0 0.65 ; input held 0.25 V below vref, so OUT moves 0.5 V
vref vref 0 0.9 ; reference on INP
vdrive drive 0 pwl(0 0.65 2u 0.65 2.01u 1.15) ; ideal output, following EN
rout drive out 1k ; with cout sets tau = 0.4 us
cout out 0 400p ; settles to 0.1% in 2.763 us after the EN edge

.control
set num_threads=1
tran 2n 8u 0 10n
write rc_wake.raw v(out) v(en) v(vsrc) v(vref)
.endc
.end
