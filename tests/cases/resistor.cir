lone 10 kohm resistor noise
* ============================================================================
* resistor.cir                   Plain resistor noise against 4kTR
* ============================================================================

vsrc in 0   dc 0 ac 1
r1   in out 10k

.temp 27

.control
set num_threads=1
noise v(out) vsrc dec 20 1 1e6 1
setplot noise1
set filetype=ascii
write resistor.raw
.endc

.end
