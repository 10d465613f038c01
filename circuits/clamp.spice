* Shunt clamp: rail sense with gain stage, and the shunt device

.subckt clamp_sense rail vss gate
* sense stack
* The upper diode sits in its own p-well (deep n-well) with the body on its source.
* long and equal, so the tap is half the rail at under 0.1 uA
xupper rail rail tap tap sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlower tap tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tap balance
* A pmos gate on the rail side matches the input's gate load, so a fast rail step lands on the
* tap at the DC half in every region. A MIM capacitor here leads at a low rail, where the diodes
* carry almost nothing, and can leave the comparator stranded on.
* same gate area as the input
xbalance rail tap rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator
* The input and the cascode form an inverter on the tap. The long pmos with its gate on vss caps
* its current and is the reference, so its length and the input's set the onset (1.28 V).
* length trimmed with the limit for the onset
xinput trip tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.3 uA at onset, which bounds the idle current at 1.2 V
xlimit limit vss rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
* short, so it hides the limit's triode drop from the trip node
xcascode trip tap limit rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate driver
* The driver is skewed so that it switches with the trip node only a little below its idle level,
* because the comparator has well under 1 uA to pull that node down on a fast rail edge.
* long and weak, so the trip point sits near the pmos threshold
xdown gate trip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide for a fast turn-on, l=0.5 keeps its leakage inside the idle budget
xup gate trip rail rail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* compensation
* The Miller capacitor is small on purpose: a larger one steadies the loop further but holds the
* gate up while the rail droops, which slows the turn-off.
* about 8 fF, 45 deg or more from 10 uA to 3.1 mA
xmiller trip gate sky130_fd_pr__cap_mim_m3_1 w=2 l=1.75
* about 100 fF of rail edge feedforward
xedge rail gate sky130_fd_pr__cap_mim_m3_1 w=5 l=10
.ends clamp_sense

.subckt clamp_shunt gate rail vss
* 20 um in all, 3.1 mA at 1.09 V with the gate at the rail at the slow corner
xshunt1 rail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshunt2 rail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshunt3 rail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshunt4 rail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends clamp_shunt

.subckt clamp rail vss
xsense rail vss gate clamp_sense
xshunt gate rail vss clamp_shunt
.ends clamp
