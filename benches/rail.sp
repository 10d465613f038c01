brisk-coil rail from a dead start: core, clamp, reset and oscillator with the carrier on
.include circuits/core.spice
.include circuits/clamp.spice
.include circuits/por.spice
.include circuits/osc.spice
.include benches/carrier.spice

.param pin_dbm=3

xfield coil_p coil_n carrier pin_dbm={pin_dbm}
xcore coil_p coil_n rail 0 mod core
xclamp rail 0 clamp
xpor rail 0 rst_n por
xosc rail 0 rate_slow clk osc

* logic loads: reset synchroniser, clocked registers and the rest of the logic's supply current
xreset1 clk rail rst_n 0 0 rail rail reset_q1 sky130_fd_sc_hd__dfrtp_1
xreset2 clk reset_q1 rst_n 0 0 rail rail reset_q2 sky130_fd_sc_hd__dfrtp_1
xclocked1 clk reset_q2 rst_n 0 0 rail rail clocked_q1 sky130_fd_sc_hd__dfrtp_1
xclocked2 clk clocked_q1 rst_n 0 0 rail rail clocked_q2 sky130_fd_sc_hd__dfrtp_1
xclocked3 clk clocked_q2 rst_n 0 0 rail rail clocked_q3 sky130_fd_sc_hd__dfrtp_1
xclocked4 clk clocked_q3 rst_n 0 0 rail rail clocked_q4 sky130_fd_sc_hd__dfrtp_1
bload rail 0 i = 1u*tanh(v(rail)/0.05)
vrate rate_slow 0 0

* mod in the pattern of word 00 at 1 MHz from 2 us: start bit, then 110101, then stop. The logic
* drives mod from the rail, so its high level follows the rail.
vpattern pattern 0 pwl(0 0 2u 0 2.002u 1 5u 1 5.002u 0 6u 0 6.002u 1 7u 1 7.002u 0 8u 0 8.002u 1 9u 1 9.002u 0)
bmod mod_source 0 v = v(rail)*v(pattern)
rmod mod_source mod 1k

.tran 25p 9.5u 0 25p uic

.control
save rail
run
meas tran peak_v max v(rail)
meas tran min_v min v(rail) from=2u
.endc
.end
