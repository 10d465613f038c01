* Bit rate against rail at both settings: three rail levels, slow for 10 us then fast for 6 us at each
vsupply supply 0 pwl(0 0 0.5u 0.9 16u 0.9 16.05u 1.2 32u 1.2 32.05u 1.5 48u 1.5)
rsupply supply rail 10
vselect select 0 pwl(0 0 0.5u 0.9 10u 0.9 10.002u 0 16u 0 16.002u 1.2 26u 1.2 26.002u 0 32u 0 32.002u 1.5
+ 42u 1.5 42.002u 0 48u 0)
xselect select 0 0 rail rail rate_slow sky130_fd_sc_hd__buf_1
xosc rail 0 rate_slow clk osc

* clock load of the sequencer's flip-flops, as in the rate testbench
xflop clk 0 rail 0 0 rail rail flop_q sky130_fd_sc_hd__dfrtp_1
xloadn clock_load clk 0 0 sky130_fd_pr__nfet_01v8 w=7.15 l=0.15 ad=2.07 as=2.07 pd=14.88 ps=14.88
xloadp clock_load clk rail rail sky130_fd_pr__pfet_01v8_hvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
cwire_clk clk 0 30f

.control
set num_threads=1
save clk rail
tran 1n 48u uic
wrdata osc_points.txt v(clk) v(rail)
.endc
