* Tank capacitor
.subckt tankcap p n

* Eight 30 x 20.75 um plates make 10.1 pF. The length was retuned on the extracted core, so that with
* the coil, the rectifier, the switch and the drawn wiring the tank resonates at 1.04 GHz at tt. The
* schematic alone lacks the wiring's capacitance and resonates near 1.08 GHz.

* top plates on p
xtop_p1 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75
xtop_p2 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75
xtop_p3 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75
xtop_p4 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75

* top plates on n
xtop_n1 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75
xtop_n2 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75
xtop_n3 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75
xtop_n4 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.75

.ends tankcap
