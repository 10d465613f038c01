known loop: 20 and 30 dB with poles at 159 kHz and 1.59 MHz, injected as in the clamp testbench

* forward path: buffer, 1 kohm into 1 nF, inverting gain
ebuffer sense 0 shuntin 0 1
rpole sense pole 1k
cpole pole 0 1n
egain drive 0 pole 0 -10

* driver of 100 kohm into a load of 1 pF, comparable at the crossover
rdriver drive senseout 100k
vinject shuntin senseout dc 0 ac 0
iinject 0 shuntin dc 0 ac 0
cload shuntin 0 1p

.control
set wr_singlescale
set wr_vecnames
let gains = vector(2)
let gains[0] = -10
let gains[1] = -31.6227766
let k = 0
while k < 2
  alter egain gain = gains[k]
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 40 1k 1g
  set voltageplot = $curplot
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1k 1g
  let vx = {$voltageplot}.v(shuntin)
  let vy = {$voltageplot}.v(senseout)
  let point = frequency*0 + k + 1
  wrdata loop.txt vx vy i(vinject) point
  set appendwrite
  let k = k + 1
end
.endc
.end
