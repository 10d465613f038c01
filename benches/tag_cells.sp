brisk-coil carrier run with the sequencer's cells: whole tag from a dead rail, word 00 at 1 MHz
.include circuits/tag.spice
.include benches/carrier.spice

.param pin_dbm=3
.param tstop=22u
.param tmax=25p

xtag coil_p coil_n rail rail 0 clk rst_n d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow tag_analog
xsequencer clk rst_n a1 a2 slow d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow rail 0 sequencer
.include benches/carrier_run.spice
.end
