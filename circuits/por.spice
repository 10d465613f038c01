* Power-on reset: RC delay from the rail into a Schmitt trigger

.subckt por rail vss rst_n
* delay
* Once the capacitor has charged to the rail the resistor carries nothing, so the block draws
* only leakage after release.
* 2 x 171 squares, about 110 kohm
xres1 rail mid vss sky130_fd_pr__res_high_po_0p35 l=60
xres2 mid delay vss sky130_fd_pr__res_high_po_0p35 l=60
* 2 x 1.8 pF, about 0.4 us with the resistor
xcap1 delay vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 delay vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Schmitt trigger
* lvt throughout so that it still follows a 0.9 V rail at the slow corner
* wider pull-ups for the slow corner, l=0.5 for leakage
xpup1 upper delay rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpup2 held delay upper rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, the feedback only sets the hysteresis
xpfb upper held vss rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndn1 lower delay vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndn2 held delay lower vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfb lower held rail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver
* wide, to hold rst_n near vss while the rail is still too low to drive anything hard
xoutn rst_n held vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives two reset pins and their wire
xoutp rst_n held rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends por
