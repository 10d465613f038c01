* The rectifier's store, ten 100/20 MOS capacitors, for the clamp's testbenches
.subckt rectifier_store rail
xstore1 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore2 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore3 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore4 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore5 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore6 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore7 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore8 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore9 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore10 0 rail 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
.ends rectifier_store
