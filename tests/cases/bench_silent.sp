RC stand-in for a model bench deck that measures nothing
.param vdd=1.8

vin in 0 {vdd}
rseries in out 1k
cshunt out 0 1p

.control
set num_threads=1
op
.endc
.end
