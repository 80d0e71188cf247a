RC stand-in for a model bench deck with an unknown model
.param vdd=1.8

vin in 0 {vdd}
rseries in out 1k
mbad out in 0 0 no_such_model

.control
set num_threads=1
op
print v(out)
.endc
.end
