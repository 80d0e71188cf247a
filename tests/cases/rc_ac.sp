RC low-pass with its corner at 1 MHz, for the complex raw file reader

vin in 0 dc 0 ac 1
rseries in out 1k
cshunt out 0 159.1549431p ; 1 / (2 pi 1k 1 MHz)

.control
set num_threads=1
ac dec 10 1k 100meg
write rc_ac.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
