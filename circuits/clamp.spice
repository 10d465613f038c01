* Shunt clamp: rail sense with gain stage, and the shunt device

.subckt clamp_sense rail vss gate
* sense stack
* Both diodes sit in the common p-well, so the upper one has its body on vss. It is half as
* long as the lower one to make up for the body effect, which puts the tap at 0.48 of the rail.
xupper rail rail tap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlower tap tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tap balance
* A pmos gate on the rail side offsets the gate load that the tap carries to vss, so a fast rail
* step lands on the tap at its DC share. A MIM capacitor here leads at a low rail, where the
* diodes carry almost nothing, and can leave the comparator stranded on.
xbalance rail tap rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator
* The input and the cascode form an inverter on the tap. The long pmos with its gate on vss caps
* its current and is the reference. The input is a regular-threshold device, still in weak
* inversion at the onset, which keeps the onset near 1.27 V at tt and 1.29 V at slow_cold.
* length trimmed for the onset
xinput trip tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
* about 0.3 uA at onset
xlimit limit vss rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
* short, so it hides the limit's triode drop from the trip node
xcascode trip tap limit rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate driver
* The trip node moves slowly on sub-uA currents, so the driver switches on the rail moving away
* from it. The wide pull-up opens once the rail is a threshold above the trip node.
* The pull-down is long and weak, and its gate area holds the trip node against vss. Longer than
* 12 um it holds the node low enough to clamp a slow dead-rail start at slow_cold near 0.9 V.
xdown gate trip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four fingers of 5 um, l=0.5 keeps its leakage inside the idle budget
xup gate trip rail rail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* rail rise path
* The hold node sits on its capacitor, so a rising rail opens the hold diode with a current of the
* capacitor times the slope, and the kick device copies it twenty times into the shunt gate. The
* trip node needs some 30 ns to let the pull-up open after a switch-off edge at +10 dBm, and
* this path drives the gate in the meantime.
* diode of the mirror
xhold hold hold rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.4 pF, 4 uA in the diode at 10 mV/ns
xholdcap hold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=10
* twenty times the diode
xkick kick hold armed rail sky130_fd_pr__pfet_01v8_lvt w=8.4 l=1 ad=2.44 as=2.44 pd=17.38 ps=17.38

* kick enable
* A recharge after a switch-off edge at +3 dBm also opens the hold diode, so the kick is fed
* through a switch that a second comparator opens only at or above the onset. It copies the main
* comparator's ratios at a quarter of its input's gate area, and its output carries only the
* switch's gate, about a tenth of the trip node's load, so it falls well ahead of the trip node.
* same ratio as the main input, 0.57 um2 of gate on the tap
xarm_input arm tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same current as the main limit, about 0.3 uA at onset
xarm_limit arm_limit vss rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as the main cascode, and its gate offsets the input's on the tap
xarm_cascode arm tap arm_limit rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half the kick's width drops a few mV at 80 uA, at the lvt pmos's shortest length
xenable armed arm rail rail sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.22 as=1.22 pd=8.98 ps=8.98

* hold return
* The two diodes set the hold diode's standing current, some 50 nA at the knee at tt, so that the
* hold node sits a threshold below the rail and follows the droop of a modulation slot. With less
* current the node stays high after the slot, the diode is still off when the rail recovers, and
* the kick comes too late to catch the rise after a switch-off edge at +10 dBm. The standing
* current also makes the kick path a feedforward around the comparator, which the loop's margin
* relies on at low shunt currents.
xsink1 hold hold sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick limit
* The follower lets the kick lift the gate no higher than a threshold below the rail. A slow
* dead-rail start at slow_cold also opens the hold diode, and the gate then stays below the
* shunt's threshold until the rail has passed about 0.9 V.
* 4 um passes the kick's 100 uA and adds little junction to the gate node
xfollow kick rail gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* The Miller capacitor slows the turn-on and turn-off by its charge on sub-uA currents, so it is
* only as large as a 45 degree margin needs with some room.
* about 31 fF, for 47 deg at tt with the rectifier's store and output resistance as the load
xmiller trip gate sky130_fd_pr__cap_mim_m3_1 w=13.5 l=1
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
