* Modulation depth testbench body: field, load, switch step and the depth measure
.param ton=2u tstop=2.5u window=50n

xfield coil_p coil_n carrier pin_dbm=3

* logic supply current, fading out below 0.1 V so that the operating point keeps a dead rail at zero
bload rail 0 i = 1.4u*tanh(v(rail)/0.05)

* switch turned on once the rail and the tank have settled
* The logic drives mod from the rail, so the bench's high level follows the rail and not {vdd}.
vstep step 0 pwl(0 0 {ton} 0 {ton+2n} 1)
bmod mod_source 0 v = v(rail)*v(step)
rmod mod_source mod 1k

.options klu
.csparam ton={ton}
.csparam tstop={tstop}
.csparam window={window}

.control
set num_threads=1
save coil_p coil_n rail
tran 25p $&tstop 0 25p uic
let tank = v(coil_p)-v(coil_n)

* amplitude in a window before the switch edge and at the end of the run
* Windows are masks on the time vector, so no measure can fail and leave an old value behind.
let off_window = (time ge ton-window) and (time le ton)
let on_window = time ge tstop-window
let off_points = mean(off_window)*length(off_window)
let on_points = mean(on_window)*length(on_window)
let amplitude_off = (vecmax(tank*off_window - 10*(1-off_window)) - vecmin(tank*off_window + 10*(1-off_window)))/2
let amplitude_on = (vecmax(tank*on_window - 10*(1-on_window)) - vecmin(tank*on_window + 10*(1-on_window)))/2
let rail_edge = vecmax(v(rail)*off_window)

if off_points > 100 and on_points > 100 and amplitude_off > 0.05
  let depth_pct = 100*(amplitude_off-amplitude_on)/amplitude_off
  print depth_pct
else
  echo "depth not measured: too few points in a window or no carrier"
end
echo "tank amplitude off $&amplitude_off V, on $&amplitude_on V, rail $&rail_edge V at the switch edge"

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
