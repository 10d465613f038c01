* the same finger in two subcircuits
.subckt first a g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
.ends first
.subckt second a g vss
X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
.ends second
