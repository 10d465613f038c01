brisk-coil carrier run: whole tag from a dead rail, word 00 at 1 MHz
.include circuits/tag.spice
.include benches/sequencer_cosim.spice
.include benches/carrier.spice

.param pin_dbm=3
.param tstop=22u
* The trapezoidal rule tunes the tank low by (2/h)atan(w0 h/2), so the step is bounded.
.param tmax=25p

xtag coil_p coil_n rail rail 0 clk rst_n d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow tag_analog
xsequencer clk rst_n a1 a2 slow d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow rail 0 sequencer_cosim

* XSPICE lowers trtol to 1 for the whole circuit once it holds an A device, and with a 100 ps limit
* the step then averaged 33 ps. xtrtol sets it back to the default that the cell runs used.
.options xtrtol=7
.include benches/carrier_run.spice
.end
