brisk-coil load power from a 1.2 V bench rail, word 00 at 1 MHz
.include circuits/tag.spice

.param rail_volts={vdd}

vsupply supply 0 pwl(0 0 0.5u {rail_volts})
rsupply supply rail 10
* the clamp's shunt draws from a supply of its own, which the load power leaves out
vshunt shunt_rail 0 pwl(0 0 0.5u {rail_volts})

* With no field the coil only shorts the tank at DC. Its winding resistance stands in for it, so
* that the tank does not ring at 1 GHz and hold the time step down.
rcoil coil_p coil_n 0.593
xbody coil_p coil_n rail shunt_rail 0 a1 a2 slow tag_body

va1 a1_source 0 0
ra1 a1_source a1 1k
va2 a2_source 0 0
ra2 a2_source a2 1k
vslow slow_source 0 0
rslow slow_source slow 1k

* With the default trtol and a 2 ns maximum step, a flip-flop of the sequencer settled on the wrong
* side of a clock edge, so the cells get the tighter truncation-error control.
.options trtol=1
.tran 2n 16u uic
.csparam rail_level={rail_volts}

.control
save xbody.mod vsupply#branch vshunt#branch rail
run
* one whole frame, from the first start bit to the next
* Word 110101 raises mod three times a frame (start bit, D2 and D0), so the next start bit is the
* fourth rise.
let half_rail = rail_level/2
let frame_start = -1
let frame_end = -1
meas tran frame_start when v(xbody.mod)=half_rail rise=1
meas tran frame_end when v(xbody.mod)=half_rail rise=4
if frame_start > 0 and frame_end > frame_start
  meas tran supply_amps avg i(vsupply) from=frame_start to=frame_end
  meas tran shunt_amps avg i(vshunt) from=frame_start to=frame_end
  let load_uw = -supply_amps*rail_level*1e6
  let shunt_uw = -shunt_amps*rail_level*1e6
  let frame_us = (frame_end - frame_start)*1e6
  print load_uw shunt_uw frame_us
else
  echo "power: no whole frame to average"
end

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
