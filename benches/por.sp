* por testbench: reset release after a 0.5 us rail ramp, loaded by two flip-flop resets
.include circuits/por.spice

* supply ramp through a small source impedance
vsupply supply 0 pwl(0 0 0.5u {vdd})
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

.control
set num_threads=1
save v(rail) v(rst_n) i(vsense)
tran 2n 10u uic

* rail at 90 % and release of rst_n
let rail90 = 0.9*vdd
let railhalf = 0.5*vdd
let t50 = -1
let t90 = -1
let trelease = -1
meas tran t50 when v(rail)=railhalf rise=1 > /dev/null
meas tran t90 when v(rail)=rail90 rise=1 > /dev/null
meas tran trelease when v(rst_n)=railhalf rise=1 > /dev/null
meas tran idle avg i(vsense) from=9u to=10u > /dev/null

* rst_n must stay under 30 % of the rail from the point where the logic can act to the 90 % point
let excess = v(rst_n) - 0.3*v(rail)
let rstexcess = vdd
if t50 > 0 and t90 > t50
  meas tran rstexcess max excess from=t50 to=t90 > /dev/null
end

* a measure that fails keeps its old value, so each one starts from a value that is caught here
if t90 < 0 or trelease < 0
  echo "por: rail or rst_n never crossed its level"
  echo "release_us = 99"
else
  if rstexcess > 0
    echo "por: rst_n rose during the ramp"
    echo "release_us = 99"
  else
    let release = (trelease - t90)*1e6
    echo "release_us = $&release"
  end
end
let idle_na = idle*1e9
echo "idle_na = $&idle_na"
.endc

.end
