* Transistor reference of the model: core, clamp, reset and oscillator at the carrier, mod from the model
* The step is that of the core's fits. At 50 ps the tank's warp slows the start at slow_cold.
xfield coil_p coil_n carrier pin_dbm=3
bmod mod_source 0 v = v(rail)*v(pattern)
rmod mod_source mod 1k
.options klu

.control
set num_threads=1
save rail
tran 25p 5u 0 25p uic
wrdata reference_rail.txt v(rail)
rusage all
.endc
