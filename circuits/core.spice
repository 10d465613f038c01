* RF core: tank capacitor, rectifier and modulation switch
.subckt core coil_p coil_n rail vss mod

* tank wiring
* The wiring's series resistance stays in the netlist because a C-only extraction drops it, and the
* tank's circulating current (about 70 mA) makes it count against the coil's 0.593 ohm.
* Coil terminals to the capacitor: metal 5, 20 x 40 um, 2 squares a side (0.055 ohm each).
rfeed_p coil_p tank_p sky130_fd_pr__res_generic_m5 w=20 l=40
rfeed_n coil_n tank_n sky130_fd_pr__res_generic_m5 w=20 l=40

* Capacitor to the rectifier and to the switch: metal 4, 4 squares a branch (0.18 ohm each).
rrect_p tank_p rect_p sky130_fd_pr__res_generic_m4 w=10 l=40
rrect_n tank_n rect_n sky130_fd_pr__res_generic_m4 w=10 l=40
rswitch_p tank_p switch_p sky130_fd_pr__res_generic_m4 w=5 l=20
rswitch_n tank_n switch_n sky130_fd_pr__res_generic_m4 w=5 l=20

xtank tank_p tank_n tankcap
xrect rect_p rect_n mod rail vss rectifier
xswitch switch_p switch_n mod rail vss modswitch

.ends core
