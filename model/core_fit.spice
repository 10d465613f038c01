* Core at a held rail: tank amplitude, power into the coil and rectifier current
* Each segment holds the rail for 200 ns, and the last 50 ns of it are measured.
.param pin_dbm=3

xfield coil_p coil_n carrier pin_dbm={pin_dbm}
xcore coil_p coil_n rail 0 mod core

* seven rail steps with the switch off, then two with it on
vrail rail 0 pwl(0 0.2 200n 0.2 202n 0.5 400n 0.5 402n 0.8 600n 0.8 602n 1.0 800n 1.0 802n 1.2
+ 1000n 1.2 1002n 1.4 1200n 1.4 1202n 1.6 1400n 1.6 1402n 1.0 1600n 1.0 1602n 1.4 1800n 1.4)
vmod mod_source 0 pwl(0 0 1400n 0 1402n 1.0 1600n 1.0 1602n 1.4 1800n 1.4)
rmod mod_source mod 1k

.options klu

.control
set num_threads=1
save coil_p coil_n xfield.field rail mod i(vrail)
tran 25p 1800n 0 25p uic
let tank = v(coil_p)-v(coil_n)
let inflow = tank*(v(xfield.field)-v(coil_p))/288
let segment = 0
while segment < 9
  let stop = (segment+1)*200n
  let window = (time ge stop-50n) and (time le stop)
  let points = mean(window)*length(window)
  let amplitude = (vecmax(tank*window - 10*(1-window)) - vecmin(tank*window + 10*(1-window)))/2
  let current = mean(i(vrail)*window)/mean(window)
  let power = mean(inflow*window)/mean(window)
  let held = mean(v(rail)*window)/mean(window)
  let switch = mean(v(mod)*window)/mean(window)
  echo "fit_point $&points $&held $&switch $&amplitude $&current $&power"
  let segment = segment + 1
end
rusage all
.endc
