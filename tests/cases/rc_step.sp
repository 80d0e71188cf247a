RC stand-in for the buffer in the step measurement
* the drive source is the mirror of vsrc about vref, so OUT follows 2*vref - vsrc with tau = 0.4 us

vsrc vsrc 0 pwl(0 0.65 1u 0.65 1.01u 1.15 8u 1.15 8.01u 0.65) ; 0.5 V steps with 10 ns edges, as in the step bench
vref vref 0 0.9 ; reference on INP
vdrive drive 0 pwl(0 1.15 1u 1.15 1.01u 0.65 8u 0.65 8.01u 1.15) ; ideal inverted output
rout drive out 1k ; with cout sets tau = 0.4 us
cout out 0 400p ; settles to 0.1% in 2.763 us, well inside each 7 us segment

.control
set num_threads=1
tran 2n 15u 0 10n
write rc_step.raw v(out) v(vsrc) v(vref)
set filetype=ascii
write rc_step_ascii.raw v(out) v(vsrc) v(vref)
.endc
.end
