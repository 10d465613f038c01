* Rail testbench body: core, clamp, reset and oscillator with the logic's loads, from a dead rail
xcore coil_p coil_n rail 0 mod core
xsense rail 0 clamp_gate clamp_sense
* probe of the shunt's current
vshunt rail shunt_rail 0
xshunt clamp_gate shunt_rail 0 clamp_shunt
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
