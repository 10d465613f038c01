* Reset release on a rail ramp, loaded by two flip-flop resets
.param ramp_us=0.5
vsupply supply 0 pwl(0 0 {ramp_us*1u} 1.2)
rsupply supply rail 10
xpor rail 0 rst_n por
vclock clock 0 0
xflop1 clock 0 rst_n 0 0 rail rail q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clock 0 rst_n 0 0 rail rail q2 sky130_fd_sc_hd__dfrtp_1
cwire_rst_n rst_n 0 5f
.options trtol=1
.csparam stop_time={ramp_us*1u + 5u}

.control
set num_threads=1
save rail rst_n
tran 2n $&stop_time uic
wrdata por_points.txt v(rail) v(rst_n)
.endc
