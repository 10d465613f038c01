* Two-stage cross-coupled rectifier with its storage capacitor
.subckt rectifier rf_p rf_n mod rail vss

* Every rectifying device is 180 um at L = 0.35 um, which is what charges the storage to 0.9 V
* within 1.5 us at slow_cold. Near threshold the lvt devices carry about three times more current
* at 0.35 um than at the minimum length, so the longer gate is the cheaper one.

* first stage
xn1p rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xn1n rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xp1p rf_p rf_n mid mid sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xp1n rf_n rf_p mid mid sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8

* coupling, 7.3 pF a side against the second stage's 1.2 pF of gates
xcouple_p1 rf_p stage_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_p2 rf_p stage_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_p3 rf_p stage_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_p4 rf_p stage_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_n1 rf_n stage_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_n2 rf_n stage_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_n3 rf_n stage_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_n4 rf_n stage_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* second stage, NMOS in deep n-well on mid
xn2p stage_p stage_n mid mid sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xn2n stage_n stage_p mid mid sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xp2p stage_p stage_n out out sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xp2n stage_n stage_p out out sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8

* Cut the storage off while the switch is on. The collapsed tank then sits below the rail, and both
* stages would conduct backwards at every peak and drain the storage into it. The gate length keeps
* the leakage near 0.1 uA at fast_hot, and the width keeps the drop during a slow_cold start small.
xisolate out mod rail rail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* The p-well to deep n-well junction (about 0.27 pF between mid and out, both held by far larger
* capacitors) is left out, and so is the deep n-well to substrate diode. The kit's well diode model
* fails its operating point at 0 V in ngspice and stalls the transient once forward biased.

* mid-point reservoir, MIM over the storage
xmid1 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmid2 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmid3 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmid4 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* storage, 150 pF at 1 V
* Sized by the droop over 8 us of modulation (1.4 uA load, 0.1 V), and no larger because a bigger
* one starts too slowly at slow_cold.
xstore1 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore2 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore3 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore4 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore5 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore6 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore7 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore8 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore9 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xstore10 vss rail vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58

.ends rectifier
