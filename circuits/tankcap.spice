* Tank capacitor
.subckt tankcap p n

* Eight 30 x 21.9 um plates make 10.7 pF, which with the coil, the rectifier and the switch resonates
* near 1.05 GHz at tt on the schematic. The drawn wiring lowers that to 1014.5 MHz on the extracted
* core, where 20.75 um plates give 1039.5 MHz. The shorter plates wait until the tag's testbenches
* simulate the extracted core.

* top plates on p
xtop_p1 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9
xtop_p2 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9
xtop_p3 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9
xtop_p4 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9

* top plates on n
xtop_n1 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9
xtop_n2 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9
xtop_n3 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9
xtop_n4 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=21.9

.ends tankcap
