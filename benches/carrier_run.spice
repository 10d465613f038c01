* Carrier run body after the deck's tag and sequencer, with its pin_dbm, tstop and tmax
xfield coil_p coil_n carrier pin_dbm={pin_dbm}

* pins held low: word 00 at 1 MHz
va1 a1_source 0 0
ra1 a1_source a1 1k
va2 a2_source 0 0
ra2 a2_source a2 1k
vslow slow_source 0 0
rslow slow_source slow 1k

* KLU saves about a fifth of the CPU time here and moves the rail by under 1 mV.
.options klu
.tran {tmax} {tstop} 0 {tmax} uic
.csparam ceiling={tstop}

.control
save coil_p coil_n rail wl0 rst_n
* Stop half a slot into the stop bit. Word line 0 rises on the read slot before the frame and again
* on its stop bit, so the slot is an eighth of the time between the two.
set strobe = 0.45
stop when v(wl0) > $strobe
run
let done = time[length(time)-1] gt ceiling*0.999
if done = 0
  let first_read = time[length(time)-1]
  delete all
  stop when v(wl0) < $strobe
  resume
end
let done = time[length(time)-1] gt ceiling*0.999
if done = 0
  delete all
  stop when v(wl0) > $strobe
  resume
end
let done = time[length(time)-1] gt ceiling*0.999
if done = 0
  let stop_bit = time[length(time)-1]
  let finish = stop_bit + (stop_bit - first_read)/16
  delete all
  stop when time > $&finish
  resume
end
let end_time = time[length(time)-1]
let end_us = end_time*1e6
echo "carrier run ended at $&end_us us"

meas tran rail_min_v min v(rail) from=2u
meas tran rail_max_v max v(rail) from=2u
meas tran rail_2us_v find v(rail) at=2u
let rail_end = v(rail)[length(time)-1]
print rail_end
let rail_90 = 0.9*rail_end
meas tran rail_90_s when v(rail)=rail_90 rise=1
meas tran release_s when v(rst_n)=rail_90/1.8 rise=1
let reset_after_rail_us = (release_s - rail_90_s)*1e6
print reset_after_rail_us

wrdata envelope.txt v(coil_p)-v(coil_n)
wrdata rail.txt v(rail)

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
