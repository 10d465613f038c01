* Oscillator start-up from a dead rail

.include circuits/osc.spice

* rail ramp from 0 V and the oscillator with its clock load
vsupply supply 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsupply supply rail 10
xosc rail 0 0 clk osc
cwire_clk clk 0 60f

* Bias probe: a quarter-width copy of a stage current source, gate on the mirror line. Its current is
* filtered over 50 ns so that the ramp-start kicks on the mirror line do not count as unsettled bias.
xprobe probe xosc.mirror_p rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
rprobe probe 0 1meg
cprobe probe 0 50f

.csparam ramp_time = {ramp_us * 1u}
.csparam supply_level = {vdd}

.control
set num_threads=1
save v(probe) v(clk)
let stop_time = ramp_time + 6u
let rail_90 = 0.9 * ramp_time
let half = supply_level / 2
echo "startup: ramp $&ramp_time s"

* The same start once under each integration method, every node from 0 V (uic). The trapezoidal
* rule can start a symmetric ring from numerical noise alone, so gear must start it as well.
set failed = 0
set worst = 0
foreach method trap gear
  option method=$method
  tran 2n $&stop_time uic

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

  * first rising clock edge, and the edges of the last 2 us, which show that the ring still runs
  let bias_settled = 0
  let first_edge = -1
  let late_edges = 0
  let i = 1
  while i <= last
    if abs(bias[i] - final) > 0.1 * final
      let bias_settled = stamp[i]
    end
    if clock[i - 1] < half
      if clock[i] >= half
        if first_edge < 0
          let first_edge = stamp[i]
        end
        if stamp[i] > stop_time - 2u
          let late_edges = late_edges + 1
        end
      end
    end
    let i = i + 1
  end

  if first_edge > 0 and late_edges >= 1 and final > 0
    let settled = bias_settled
    if first_edge > settled
      let settled = first_edge
    end
    let method_us = (settled - rail_90) / 1u
    if method_us < 0
      let method_us = 0
    end
    echo "startup: $method settles in $&method_us us"
    if method_us > $worst
      set worst = "$&method_us"
    end
  else
    echo "startup: $method, the clock never ran or stopped (first edge $&first_edge s, edges in the last 2 us $&late_edges)"
    set failed = 1
  end
end

* the figure is the worse of the two methods, and only when both ran
if $failed = 0
  let settle_us = $worst
  print settle_us
end

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
