* Oscillator start-up from a dead rail

.include circuits/osc.spice
.param ramp_us = 0.5

* rail ramp and the oscillator with its clock load
vsupply supply 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsupply supply rail 10
xosc rail 0 0 clk osc
cwire_clk clk 0 60f

* Bias probe: a tenth-size copy of the stage mirror device, gate on the mirror line. Its current is
* filtered over 50 ns so the ramp-start kicks on the mirror line do not count as unsettled bias.
xprobe probe xosc.mirror_p rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
rprobe probe 0 1meg
cprobe probe 0 50f

.csparam ramp_time = {ramp_us * 1u}
.csparam supply_level = {vdd}
.control
set num_threads=1
save v(probe) v(clk) v(rail)
let stop_time = ramp_time + 6u
tran 2n $&stop_time

* final bias from the last 2 us, then the last time it was more than 10% away
let stamp = time
let bias = v(probe)
let clock = v(clk)
let last = length(stamp) - 1
let final_sum = 0
let final_count = 0
let i = 0
while i <= last
  if stamp[i] > stop_time - 2u
    let final_sum = final_sum + bias[i]
    let final_count = final_count + 1
  end
  let i = i + 1
end
let final = final_sum / final_count

let rail_90 = 0.9 * ramp_time
let bias_settled = 0
let first_edge = -1
let half = supply_level / 2
let i = 1
while i <= last
  if abs(bias[i] - final) > 0.1 * final
    let bias_settled = stamp[i]
  end
  if first_edge < 0
    if clock[i - 1] < half
      if clock[i] >= half
        let first_edge = stamp[i]
      end
    end
  end
  let i = i + 1
end

if first_edge > 0 and final > 0
  let settled = bias_settled
  if first_edge > settled
    let settled = first_edge
  end
  let settle_us = (settled - rail_90) / 1u
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
else
  echo "startup: the clock never ran"
end
.endc
.end
