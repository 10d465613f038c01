* por dip testbench: the rail falls to 0.3 V for 5 us after release and comes back
.include circuits/por.spice

* rail up in 0.5 us, down to 0.3 V in 0.1 us at 5 us, back up in 0.5 us at 10.1 us
vsupply supply 0 pwl(0 0 0.5u {vdd} 5u {vdd} 5.1u 0.3 10.1u 0.3 10.6u {vdd})
rsupply supply rail 10
xpor rail 0 rst_n por

* logic load
vclock clock 0 0
xflop1 clock 0 rst_n 0 0 rail rail q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clock 0 rst_n 0 0 rail rail q2 sky130_fd_sc_hd__dfrtp_1
cwire_rst_n rst_n 0 5f

* same step control as the por testbench, for the flip-flops
.options trtol=1

.csparam vdd={vdd}

.control
set num_threads=1
save v(rail) v(rst_n)
tran 2n 20u uic

* first release, before the dip
let released = v(rst_n) - 0.5*v(rail)
let t_first = -1
meas tran t_first when released=0 rise=1 td=0.1u > /dev/null

* After the dip rst_n must be low from the point where the rail is back at 0.5 V, where the
* cells work again, until a second release.
let t_back = -1
let t_second = -1
let rail_second = -1
let rstexcess = vdd
meas tran t_back when v(rail)=0.5 rise=1 td=10.1u > /dev/null
if t_first > 0 and t_first < 5u and t_back > 0
  meas tran t_second when released=0 rise=1 td=t_back > /dev/null
end
* and high again after that release
let excess = v(rst_n) - 0.3*v(rail)
let relapse = -vdd
let window_end = t_second - 50n
let after_edge = t_second + 50n
if t_second > 0 and window_end > t_back
  meas tran rstexcess max excess from=t_back to=window_end > /dev/null
  meas tran relapse min released from=after_edge to=20u > /dev/null
  meas tran rail_second find v(rail) at=t_second > /dev/null
end
if t_second < 0 or rstexcess > 0 or relapse < 0 or rail_second < 0
  echo "por_dip: rst_n was not asserted after the dip, or not released again and held"
  let rail_second = -1
end
echo "dip_release_rail_v = $&rail_second"

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc

.end
