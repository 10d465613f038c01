* Tank capacitor
.subckt tankcap p n

* Eight 30 um wide plates make about 10 pF. Their length is tuned on the extracted core from the
* rail testbench at +3 dBm, for the best lowest rail over the corners and the passive crossings
* (Crossings document, Tank plates tuned at +3 dBm). A small-signal run with the rectifier off
* misses the capacitance that the first stage adds while it conducts.

* top plates on p
xtop_p1 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3
xtop_p2 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3
xtop_p3 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3
xtop_p4 p n sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3

* top plates on n
xtop_n1 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3
xtop_n2 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3
xtop_n3 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3
xtop_n4 n p sky130_fd_pr__cap_mim_m3_1 w=30 l=20.3

.ends tankcap
