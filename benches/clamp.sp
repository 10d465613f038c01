* clamp testbench: loop phase margin, broken at the shunt gate, over the clamp's current range, then the onset and idle current of the closed clamp
.include circuits/clamp.spice
.include benches/store.spice

* rectifier stand-in
* The Norton source has the rectifier's output resistance near 10 uA (1.6 kohm, worked from runs
* of the core alone) and feeds the rectifier's own store of ten 100/20 MOS capacitors.
inorton 0 rail dc 1m
rsource rail 0 1.6k
xstore rail rectifier_store

* loop opened at the shunt gate by double injection (a series voltage and a shunt current)
xsense rail 0 senseout clamp_sense
vinject shuntin senseout dc 0 ac 0
iinject 0 shuntin dc 0 ac 0
xshunt shuntin rail 0 clamp_shunt

* closed clamp on a swept supply, for the onset and the idle current
vsupply supply 0 dc 1.2
xclosed supply 0 clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias points from 10 uA to 3.1 mA, eighteen a decade, one block each in loop.txt for scripts/loop.tcl
let points = 45
let k = 0
while k < points
  let target = 10u*(310^(k/(points - 1)))

  * settle the source so that the clamp itself sinks the target current
  let drive = target + 1.3/@rsource[resistance]
  let n = 0
  while n < 5
    alter inorton dc = drive
    op
    let clampcurrent = drive - v(rail)/@rsource[resistance]
    let drive = drive + (target - clampcurrent)
    let n = n + 1
  end
  alter inorton dc = drive

  * voltage injection, then current injection
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 40 1k 10g
  set voltageplot = $curplot
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1k 10g
  let vx = {$voltageplot}.v(shuntin)
  let vy = {$voltageplot}.v(senseout)
  let bias = frequency*0 + target
  wrdata loop.txt vx vy i(vinject) bias
  set appendwrite
  let k = k + 1
end
unset appendwrite

* onset at 1 uA, the current drawn at 1.2 V with the shunt included (idle below the onset), and the
* rail at 3.1 mA, all that the rectifier gives at +10 dBm
* The sweep runs past the devices' 1.8 V rating so that a clamp that fails to hold the rail still
* gives a figure.
dc vsupply 0.6 2.4 2m
let drawn = -i(vsupply)
let onset = -1
let idle = -1
let full = -1
meas dc onset when drawn=1u cross=1 > /dev/null
meas dc idle find drawn at=1.2 > /dev/null
meas dc full when drawn=3.1m cross=1 > /dev/null
if onset < 0 or idle < 0
  echo "clamp: onset or idle current not measured"
else
  let current_na = idle*1e9
  echo "onset_v = $&onset"
  echo "current_1v2_na = $&current_na"
end
if full < 0
  echo "clamp: the clamp never sinks 3.1 mA up to a 2.4 V rail"
else
  echo "full_current_v = $&full"
end

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc

.end
