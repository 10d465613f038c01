* two transistors of three fingers each, a MIM array, and wires
.subckt cell a b g out vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X3 out g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 a out sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 out a sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 a out sky130_fd_pr__cap_mim_m3_1 l=30 w=30
R7 a b sky130_fd_pr__res_generic_m4 w=5 l=20
C8 a vss 3.5e-15
X9 out g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45
+ ps=10.29 w=10 l=0.5
.ends cell
