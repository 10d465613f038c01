* clamp edges: turn-off after a switch-on edge at +3 dBm, and re-trip after switch-off edges at +10 dBm
.include circuits/clamp.spice
.include benches/store.spice

* rectifier stand-ins
* Each is a Thevenin source on the rectifier's own store, cut while the switch is on. At +3 dBm
* 2.0 V behind 1 kohm gives the 0.7 mA that the shunt sinks at the knee. At +10 dBm 4.3 V behind
* 1.8 kohm recharges the store at about 10 mV/ns from 1.1 V, as the rail testbench does after its
* last switch-off edge.

* +3 dBm: settled on the clamp, switch on at 2 us
vcut3 on3 0 pwl(0 1 2u 1 2.001u 0)
bsource3 0 rail3 i = v(on3)*max(0, (2.0 - v(rail3))/1k)
xstore3 rail3 rectifier_store
rload3 rail3 0 600k
xsense3 rail3 0 gate3 clamp_sense
vshunt3 rail3 shunt3 0
xshunt3 gate3 shunt3 0 clamp_shunt

* +10 dBm: switch on from 2 to 5, 6 to 7 and 8 to 9 us, as in the rail testbench
vcut10 on10 0 pwl(0 1 2u 1 2.002u 0 5u 0 5.002u 1 6u 1 6.002u 0 7u 0 7.002u 1 8u 1 8.002u 0 9u 0 9.002u 1)
bsource10 0 rail10 i = v(on10)*max(0, (4.3 - v(rail10))/1.8k)
xstore10 rail10 rectifier_store
rload10 rail10 0 600k
xsense10 rail10 0 gate10 clamp_sense
xshunt10 gate10 rail10 0 clamp_shunt

.tran 0.1n 9.5u 0 0.1n uic

.control
save rail3 rail10 vshunt3#branch
run

* turn-off: from the cut until the shunt falls under 10 uA
let off_at = -1
meas tran off_at when i(vshunt3)=10u fall=last > /dev/null
if off_at < 2u
  echo "clamp_edges: turn-off not measured"
else
  let turn_off_ns = (off_at - 2u)*1e9
  echo "turn_off_ns = $&turn_off_ns"
end

* re-trip: highest rail after each switch-off edge
let retrip_peak_v = -1
let edges = vector(3)*2u + 5u
let k = 0
while k < 3
  let start = edges[k]
  let stop = start + 0.5u
  let edge_peak = -1
  meas tran edge_peak max v(rail10) from=$&start to=$&stop > /dev/null
  if edge_peak > retrip_peak_v
    let retrip_peak_v = edge_peak
  end
  let k = k + 1
end

if retrip_peak_v < 0
  echo "clamp_edges: re-trip peak not measured"
else
  echo "retrip_peak_v = $&retrip_peak_v"
end

rusage all
.endc

.end
