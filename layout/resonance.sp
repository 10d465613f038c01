brisk-coil tank resonance: core with the bench coil, small-signal impedance across the coil at a held rail
.include circuits/tankcap.spice
.include circuits/rectifier.spice
.include circuits/modswitch.spice
.include circuits/core.spice
.include benches/carrier.spice

xcoil coil_p coil_n coil
xcore coil_p coil_n rail 0 mod core

* Hold the rail near its clamped level, with the switch off, so that the rectifier's junctions sit
* at their running reverse bias rather than at a dead rail.
vrail rail 0 1.3
vmod mod 0 0
iprobe coil_n coil_p dc 0 ac 1

.control
set num_threads=1
ac lin 2001 0.8g 1.3g
let z = mag(v(coil_p)-v(coil_n))
meas ac tank_ohm max z
meas ac fres max_at z
let resonance_mhz = fres/1e6
print resonance_mhz tank_ohm

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
