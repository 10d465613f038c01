brisk-coil tank resonance: core with the bench coil at a held rail, small-signal and ringing down from +3 dBm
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

* carrier for the ring-down
* The matched source stays on the tank after the cut, as the reader's field does. Its resistor is
* opened for the small-signal run, and the drive stops at a zero crossing after 312 cycles.
.param vpeak = {sqrt(8*288*1e-3*pwr(10, 3/10))}
bdrive field coil_n v = {vpeak}*sin(2*pi*1.04e9*time)*u(300n - time)
rdrive field coil_p 1e12

.control
set num_threads=1
ac lin 2001 0.8g 1.3g
let z = mag(v(coil_p)-v(coil_n))
meas ac tank_ohm max z
meas ac fres max_at z
let resonance_mhz = fres/1e6
print resonance_mhz tank_ohm

* ring-down at the working power
* While the drive is on, the first stage conducts for part of each cycle and adds its capacitance,
* which the small-signal run leaves out. The rail is held at its running level at +3 dBm. The
* first three cycles after the cut are timed, while the rectifier still conducts, at a step that
* warps the tank by 0.06%.
alter rdrive 288
alter vrail dc=1.2
tran 12.5p 310n 0 12.5p uic
let ring = v(coil_p)-v(coil_n)
let ring_start = -1
let ring_end = -1
meas tran ring_start when ring=0 rise=1 td=300n
meas tran ring_end when ring=0 rise=4 td=300n
if ring_start > 0 and ring_end > ring_start
  let working_mhz = 3/(ring_end - ring_start)/1e6
  print working_mhz
else
  echo "resonance: no ring-down after the cut"
end

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
