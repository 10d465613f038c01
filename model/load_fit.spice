* Supply current of the tag's load from a held rail, word 00 at 1 MHz, the clamp's shunt left out
.param rail_v=1.2
vsupply supply 0 pwl(0 0 0.5u {rail_v})
rsupply supply rail 10
vshunt shunt_rail 0 pwl(0 0 0.5u {rail_v})

* With no field the coil only shorts the tank at DC.
rcoil coil_p coil_n 0.593
xbody coil_p coil_n rail shunt_rail 0 a1 a2 slow tag_body
ra1 a1 0 1k
ra2 a2 0 1k
rslow slow 0 1k

* With the default trtol and a 2 ns maximum step, a flip-flop of the sequencer settled on the wrong
* side of a clock edge, so the cells get the tighter truncation-error control.
.options trtol=1

.control
set num_threads=1
save rail i(vsupply)
tran 2n 6u uic
wrdata load_points.txt i(vsupply) v(rail)
.endc
