brisk-coil rail from a dead start: core, clamp, reset and oscillator with the carrier on
.include circuits/core.spice
.include circuits/clamp.spice
.include circuits/por.spice
.include circuits/osc.spice
.include benches/carrier.spice

.param pin_dbm=3
* The trapezoidal rule tunes the tank 0.87% low at 50 ps and 0.22% at 25 ps.
.param tmax=50p

xfield coil_p coil_n carrier pin_dbm={pin_dbm}
.include benches/rail_body.spice

* mod in the pattern of word 00 at 1 MHz from 2 us: start bit, then 110101, then stop. The logic
* drives mod from the rail, so its high level follows the rail.
vpattern pattern 0 pwl(0 0 2u 0 2.002u 1 5u 1 5.002u 0 6u 0 6.002u 1 7u 1 7.002u 0 8u 0 8.002u 1 9u 1 9.002u 0)
bmod mod_source 0 v = v(rail)*v(pattern)
rmod mod_source mod 1k

* KLU saves about a fifth of the CPU time here and moves the rail by under 1 mV.
.options klu
.tran {tmax} 9.5u 0 {tmax} uic

.control
save rail vshunt#branch
run
meas tran peak_v max v(rail)
meas tran min_v min v(rail) from=2u

* shunt charge over the frame
* A charge of -1 C is out of reach, so it marks a measure that failed.
let shunt_charge = -1
meas tran shunt_charge integ i(vshunt) from=2u > /dev/null
if shunt_charge < -0.5
  echo "rail: shunt charge not measured"
else
  let shunt_charge_pc = shunt_charge*1e12
  echo "shunt_charge_pc = $&shunt_charge_pc"
end

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
