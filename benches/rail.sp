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

* logic loads
* The reset synchroniser is the real pair of flip-flops. The other 13 clock pins (1.79 fF each in the
* kit's Liberty) are 10 inverter inputs, which cost far less CPU time than 13 more flip-flops.
xreset1 clk rail rst_n 0 0 rail rail reset_q1 sky130_fd_sc_hd__dfrtp_1
xreset2 clk reset_q1 rst_n 0 0 rail rail reset_q2 sky130_fd_sc_hd__dfrtp_1
xclock1 clk 0 0 rail rail clock_out1 sky130_fd_sc_hd__inv_1
xclock2 clk 0 0 rail rail clock_out2 sky130_fd_sc_hd__inv_1
xclock3 clk 0 0 rail rail clock_out3 sky130_fd_sc_hd__inv_1
xclock4 clk 0 0 rail rail clock_out4 sky130_fd_sc_hd__inv_1
xclock5 clk 0 0 rail rail clock_out5 sky130_fd_sc_hd__inv_1
xclock6 clk 0 0 rail rail clock_out6 sky130_fd_sc_hd__inv_1
xclock7 clk 0 0 rail rail clock_out7 sky130_fd_sc_hd__inv_1
xclock8 clk 0 0 rail rail clock_out8 sky130_fd_sc_hd__inv_1
xclock9 clk 0 0 rail rail clock_out9 sky130_fd_sc_hd__inv_1
xclock10 clk 0 0 rail rail clock_out10 sky130_fd_sc_hd__inv_1
bload rail 0 i = 1u*tanh(v(rail)/0.05)
vrate rate_slow 0 0

* mod in the pattern of word 00 at 1 MHz from 2 us: start bit, then 110101, then stop. The logic
* drives mod from the rail, so its high level follows the rail.
vpattern pattern 0 pwl(0 0 2u 0 2.002u 1 5u 1 5.002u 0 6u 0 6.002u 1 7u 1 7.002u 0 8u 0 8.002u 1 9u 1 9.002u 0)
bmod mod_source 0 v = v(rail)*v(pattern)
rmod mod_source mod 1k

* KLU saves about a fifth of the CPU time here and moves the rail by under 1 mV.
.options klu
.tran 50p 9.5u 0 50p uic

.control
save rail
run
meas tran peak_v max v(rail)
meas tran min_v min v(rail) from=2u

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
