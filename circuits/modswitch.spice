* Load-modulation switch and its driver
.subckt modswitch rf_p rf_n mod rail vss

* driver, two inverters from the rail
xdn1 mod_b mod vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1 mod_b mod rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn2 gate mod_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdp2 gate mod_b rail rail sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04

* switch
* The tank's common mode sits near 0.25 V, so at slow_cold a 0.9 V gate has little overdrive left and
* 48 um gave only 18.5 % depth on the extracted core. The doubled width adds about 0.2 % to the tank capacitance.
xsw rf_p gate rf_n vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

.ends modswitch
