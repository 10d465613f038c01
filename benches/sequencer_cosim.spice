* Sequencer for the carrier run: rtl/sequencer.sv in Icarus through d_cosim, with the cells' pins
.subckt sequencer_cosim clk rst_n a1 a2 slow d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow rail vss

* Supply current of the cells: a charge per clock edge in proportion to the rail, and a leakage
* conductance. The sequencer_supply testbench (signoff/crosscheck.toml, tt, 1 ns step) gave 91, 98
* and 104 fF a clock edge and 1.25, 1.04 and 1.28 nA at rails of 0.9, 1.2 and 1.6 V.
.param edge_cap=100f
.param leak_conductance=1n

* Pull-up and pull-down resistance of each driver, from the 20 to 80% transition against load of
* the kit Liberty at tt and 1.8 V
.param up_dff=5.7k down_dff=3.4k
.param up_nor3b=20.6k down_nor3b=3.2k
.param up_nor2=12.1k down_nor2=3.1k
.param up_and3=3.4k down_and3=1.9k

* Drive against rail, relative to 1.8 V, by the alpha-power law. The cells' own edges set the law:
* the same testbench's 20 to 80% rise of mod into 10 fF took 3574, 380 and 144 ps at 0.9, 1.2 and
* 1.6 V, which a threshold of 0.8 V and an exponent of 1.82 follow. Below 0.82 V the drive is held
* at its value there, where the cells hardly switch.
.func drive(volts) {pwr((max(volts, 0.82) - 0.8)/1.0, 1.82)*1.8/max(volts, 0.82)}

* pin capacitance of the cells driven, tt Liberty
cpin_clk clk vss 2.18f
cpin_rst_n rst_n vss 7.19f
cpin_a1 a1 vss 1.88f
cpin_a2 a2 vss 1.88f
cpin_slow slow vss 1.88f
cpin_d0 d0 vss 1.47f
cpin_d1 d1 vss 2.28f
cpin_d2 d2 vss 2.28f
cpin_d3 d3 vss 2.28f
cpin_d4 d4 vss 2.28f
cpin_d5 d5 vss 1.70f

* inputs switch at half the rail
ethreshold threshold vss rail vss 0.5
ainputs %vd [clk threshold rst_n threshold a1 threshold a2 threshold slow threshold d0 threshold
+ d1 threshold d2 threshold d3 threshold d4 threshold d5 threshold]
+ [clk_bit rst_n_bit a1_bit a2_bit slow_bit d0_bit d1_bit d2_bit d3_bit d4_bit d5_bit] input_bridge
.model input_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* The RTL has no delays, and the cells' clock-to-output delay of under a nanosecond is a thousandth
* of a slot, so the bridges add a picosecond and the outputs take the edge of the drivers.
alogic [clk_bit rst_n_bit a1_bit a2_bit slow_bit d0_bit d1_bit d2_bit d3_bit d4_bit d5_bit]
+ [wl0_bit wl1_bit wl2_bit wl3_bit mod_bit rate_slow_bit] null rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]

* X and Z from the RTL drive low, as the cells do in reset
aoutputs [wl0_bit wl1_bit wl2_bit wl3_bit mod_bit rate_slow_bit clk_bit]
+ [wl0_on wl1_on wl2_on wl3_on mod_on rate_slow_on clk_on] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p)

* Each output is a pull-up to the rail and a pull-down to vss, switched by the RTL
bup_wl0 rail wl0 i = v(wl0_on)*drive(v(rail,vss))*v(rail,wl0)/up_nor3b
bdown_wl0 wl0 vss i = (1-v(wl0_on))*drive(v(rail,vss))*v(wl0,vss)/down_nor3b
bup_wl1 rail wl1 i = v(wl1_on)*drive(v(rail,vss))*v(rail,wl1)/up_nor2
bdown_wl1 wl1 vss i = (1-v(wl1_on))*drive(v(rail,vss))*v(wl1,vss)/down_nor2
bup_wl2 rail wl2 i = v(wl2_on)*drive(v(rail,vss))*v(rail,wl2)/up_and3
bdown_wl2 wl2 vss i = (1-v(wl2_on))*drive(v(rail,vss))*v(wl2,vss)/down_and3
bup_wl3 rail wl3 i = v(wl3_on)*drive(v(rail,vss))*v(rail,wl3)/up_and3
bdown_wl3 wl3 vss i = (1-v(wl3_on))*drive(v(rail,vss))*v(wl3,vss)/down_and3
bup_mod rail mod i = v(mod_on)*drive(v(rail,vss))*v(rail,mod)/up_dff
bdown_mod mod vss i = (1-v(mod_on))*drive(v(rail,vss))*v(mod,vss)/down_dff
bup_rate rail rate_slow i = v(rate_slow_on)*drive(v(rail,vss))*v(rail,rate_slow)/up_dff
bdown_rate rate_slow vss i = (1-v(rate_slow_on))*drive(v(rail,vss))*v(rate_slow,vss)/down_dff

* supply current of the cells
bsupply rail vss i = edge_cap*v(rail,vss)*abs(ddt(v(clk_on))) + leak_conductance*v(rail,vss)
.ends sequencer_cosim
