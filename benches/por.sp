* por testbench: reset release on a rail ramp, loaded by two flip-flop resets
.include circuits/por.spice
.param ramp_us = 0.5

* supply ramp through a small source impedance
vsupply supply 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsupply supply rail 10

* por, with its own supply current sensed
vsense rail porrail 0
xpor porrail 0 rst_n por

* logic load: two reset pins and an estimated wire load
vclock clock 0 0
xflop1 clock 0 rst_n 0 0 rail rail q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clock 0 rst_n 0 0 rail rail q2 sky130_fd_sc_hd__dfrtp_1
* estimated wire load on rst_n
cwire_rst_n rst_n 0 5f

* With the default trtol and a 2 ns maximum step, a flip-flop of the sequencer settled on the wrong
* side of a clock edge, so the cells get the tighter truncation-error control.
.options trtol=1

.csparam vdd={vdd}
.csparam ramp_time={ramp_us * 1u}

.control
set num_threads=1
save v(rail) v(rst_n) i(vsense)
let stop_time = ramp_time + 10u
tran 2n $&stop_time uic

* rail at 90 % and release of rst_n
* Below about 0.5 V of rail nothing drives rst_n or the cells hard, and rst_n floats near half the
* rail, so the hold is judged from a 0.5 V rail on.
let rail90 = 0.9*vdd
let t_floor = -1
let t90 = -1
let trelease = -1
meas tran t_floor when v(rail)=0.5 rise=1 > /dev/null
meas tran t90 when v(rail)=rail90 rise=1 > /dev/null
let released = v(rst_n) - 0.5*v(rail)
if t_floor > 0
  meas tran trelease when released=0 rise=1 td=t_floor > /dev/null
end
let idle_from = stop_time - 1u
let idle = 99n
meas tran idle avg i(vsense) from=idle_from to=stop_time > /dev/null

* rst_n must stay under 30 % of the rail up to its release edge, and high after it
let excess = v(rst_n) - 0.3*v(rail)
let rstexcess = vdd
let relapse = -vdd
let release_rail = -1
let window_end = trelease - 50n
let after_edge = trelease + 50n
if t_floor > 0 and window_end > t_floor
  meas tran rstexcess max excess from=t_floor to=window_end > /dev/null
  meas tran relapse min released from=after_edge to=stop_time > /dev/null
  meas tran release_rail find v(rail) at=trelease > /dev/null
end

* a measure that fails keeps its old value, so each one starts from a value that is caught here
if t90 < 0 or trelease < 0 or release_rail < 0
  echo "por: rail or rst_n never crossed its level"
  echo "release_us = 99"
  echo "release_rail_v = -1"
else
  if rstexcess > 0 or relapse < 0
    echo "por: rst_n rose before its release or fell after it"
    echo "release_us = 99"
    echo "release_rail_v = -1"
  else
    * a release before the 90 % point, on a slow ramp, counts as no delay
    let release = (trelease - t90)*1e6
    if release < 0
      let release = 0
    end
    echo "release_us = $&release"
    echo "release_rail_v = $&release_rail"
  end
end
let idle_na = idle*1e9
echo "idle_na = $&idle_na"

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc

.end
