* Power-on reset: level-gated RC delay into a Schmitt trigger, with a dip detector

.subckt por rail vss rst_n

* rail level detector
* The sense device, gated by the rail, pulls early low once it sinks more than the mirrored
* reference (rail - Vsg)/R. The pmos drop in the reference moves against the sense threshold
* over the corners, so the trip sits at 0.67 to 0.69 V at all three. The footer is gated by
* held, which is high only in reset, so neither branch draws current once released.
* pair at l=1, so the mirror's drop offsets the sense threshold
xdiode pbias pbias rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror early pbias rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 x 714 squares, about 750 kohm, 0.3 uA a branch at the trip
xdetres1 pbias detmid1 vss sky130_fd_pr__res_high_po_0p35 l=250
xdetres2 detmid1 detmid2 vss sky130_fd_pr__res_high_po_0p35 l=250
xdetres3 detmid2 foot vss sky130_fd_pr__res_high_po_0p35 l=250
* regular Vt, l=3 sets the trip level
xsense early rail foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt, on at a 0.5 V rail; l=0.5 keeps its leakage at fast_hot in pA
xfooter foot held vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay, charged only above the level
* Off once released, since early then rests at the rail. Two in series, because a single lvt
* device leaked enough at ff and 70 C to lift the delay to three quarters of a slowly rising
* rail, which released the reset at 0.45 V on a 50 us ramp to 0.9 V.
xfeed1 feedtop early rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed2 feed early feedtop rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 x 171 squares, about 120 kohm
xres1 feed mid vss sky130_fd_pr__res_high_po_0p35 l=60
xres2 mid delay vss sky130_fd_pr__res_high_po_0p35 l=60
* 2 x 1.35 pF, about 0.3 us with the resistor
xcap1 delay vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcap2 delay vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* holds the delay empty below the level; shares the footer, so it is off once released
xclear delay early foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tops the delay up once released; small, as it loads held
xkeep delay held rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dip detector
* peak keeps the highest rail. When the rail falls well below it, dip rises from the charge
* on peak, empties the delay, lifts held to the rail and pulls rst_n down.
* The wells sit on peak, so that a low rail leaves their junctions reverse-biased.
* charge ties peak to the rail while in reset, as a diode alone leaves it 0.25 V short at
* slow_cold. Once released, holdpeak follows peak, which keeps charge off as the rail falls.
* w=2 l=2 brings peak within 20 mV of a slow_cold rail and leaks about 1 nA at fast_hot
xcharge peak holdpeak rail peak sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter from peak, it only drives the gate of charge
xholdup holdpeak held peak peak sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholddown holdpeak held vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* follows a rail that rises after release; l=4 for its reverse leakage at fast_hot
xpeak peak peak rail peak sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF, still above 0.9 V at the end of a 5 us dip at fast_hot
xcappeak peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Long, so that its current before the trip stays small. A shorter device drains peak nearly
* as fast as a slow fall at fast_hot lowers the rail, and the dip goes unseen.
xdipup dip rail peak peak sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak, dipup wins once the rail is down
xdipdown dip rail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* empties 2.7 pF within 1 us at slow_cold
xempty delay dip vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls rst_n down while the trigger is still too weak at a 0.3 V rail
xdipreset rst_n dip vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source follower from the rail, minimum size; it only has to charge held
xdipset rail dip held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Schmitt trigger
* The nmos feedback raises the upper threshold. A pmos feedback is left out because the keeper
* already latches a release, and without it the idle pull-up pair stacks its leakage.
* wide, held must follow a fast ramp from a 0.4 V rail; l=1 for the stacked leakage
xpup1 upper delay rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpup2 held delay upper rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum width, lvt to switch at a 0.5 V rail
xndn1 lower delay vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndn2 held delay lower vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum width, the feedback only sets the hysteresis
xnfb lower held rail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 20 fF from the rail lifts held along a fast ramp, while the pull-ups are still weak
* below a 0.5 V rail at slow_cold.
xheldcap rail held sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* output driver
* About 20 fF to vss outweighs the coupling of the reset pins to the rail, which otherwise
* lifts rst_n to a quarter of a fast ramp before any device conducts.
xrstcap rst_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* l=0.5 is stronger at a low rail than minimum length, and leaks less
xoutn rst_n held vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Regular Vt, so it barely conducts while held still lags a fast ramp. From a 0.7 V rail it
* still lifts two reset pins and their wire within 50 ns.
xoutp rst_n held rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends por
