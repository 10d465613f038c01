* brisk-coil top level
.include circuits/core.spice
.include circuits/clamp.spice
.include circuits/por.spice
.include circuits/osc.spice
.include circuits/rom.spice
.include build/sequencer.spice

.subckt tag coil_p coil_n rail vss a1 a2 slow
xbody coil_p coil_n rail rail vss a1 a2 slow tag_body
.ends tag

* The clamp's shunt has a supply pin of its own here, so that the power testbench can leave its
* current out of the load power.
.subckt tag_body coil_p coil_n rail shunt_rail vss a1 a2 slow
xanalog coil_p coil_n rail shunt_rail vss clk rst_n d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow
+ tag_analog
xsequencer clk rst_n a1 a2 slow d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow rail vss sequencer
.ends tag_body

* Everything but the sequencer, with the logic's nets as pins, so that the carrier run can put a
* co-simulated sequencer in place of the cells
.subckt tag_analog coil_p coil_n rail shunt_rail vss clk rst_n d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3
+ mod rate_slow
xcore coil_p coil_n rail vss mod core
xsense rail vss clamp_gate clamp_sense
xshunt clamp_gate shunt_rail vss clamp_shunt
xpor rail vss rst_n por
xosc rail vss rate_slow clk osc
xrom rail vss wl0 wl1 wl2 wl3 d0 d1 d2 d3 d4 d5 rom

* estimated wire loads
cwire_clk clk vss 20f
cwire_rst rst_n vss 10f
cwire_mod mod vss 15f
cwire_rate rate_slow vss 10f
cwire_wl0 wl0 vss 8f
cwire_wl1 wl1 vss 8f
cwire_wl2 wl2 vss 8f
cwire_wl3 wl3 vss 8f
cwire_d0 d0 vss 5f
cwire_d1 d1 vss 5f
cwire_d2 d2 vss 5f
cwire_d3 d3 vss 5f
cwire_d4 d4 vss 5f
cwire_d5 d5 vss 5f
.ends tag_analog
