* Bit-rate oscillator: beta multiplier, two-setting starving mirror, three-stage ring

.subckt osc rail vss rate_slow clk

* beta multiplier, about 100 nA a branch
* It has no NMOS cascodes. With their own bias branch, a slow ramp at slow_cold left the multiplier
* in a second, nearly dead state that the start-up kick no longer reached.
xm1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58                        $ weak inversion keeps Vgs low at 0.9 V, slow and cold
xm2a bias_p bias_n degen vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58                     $ K = 4 made of four copies of xm1
xm2b bias_p bias_n degen vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2c bias_p bias_n degen vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2d bias_p bias_n degen vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm3a mid3 bias_p rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ self-cascode: the drain-side device takes the drain voltage, so both sides match at any rail
xm3b bias_p bias_p mid3 rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a mid4 bias_p rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ same as xm3
xm4b bias_n bias_p mid4 rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 degen res1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xr2 res1 res2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xr3 res2 res3 vss sky130_fd_pr__res_high_po w=0.35 l=80
xr4 res3 res4 vss sky130_fd_pr__res_high_po w=0.35 l=80
xr5 res4 res5 vss sky130_fd_pr__res_high_po w=0.35 l=80
xr6 res5 vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* start-up leg
xcs rail kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xs2a kick bias_n stack vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                           $ releases the kick as soon as xm1 conducts; stacked to leak less
xs2b stack bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3 bias_p kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78                          $ a gentle kick, so that nothing downstream overshoots
xs4 mirror_p kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                     $ also starts the stage mirror line, with its four-device diode, on its way down

* ratio line boost
* The 60 um2 of gate on the ratio line would settle about 1 us behind the bias, so a second kick
* drives about 1 uA into it until the line itself discharges the kick. After a fast ramp the kick
* holds its charge, so the boost stops on the line's level and not on a time.
xcr rail kick_ratio sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                   $ as xcs
xrelease kick_ratio ratio_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98              $ same type as the units, and wide enough to release just under the line's final level from ss to ff
xboost_p boost_gate kick_ratio rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_n boost_gate kick_ratio vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost ratio_gate boost_gate rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ about 1 uA at 1.2 V, so the line overshoots little before the release
xclear_a unit_a kick_ratio vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ holds the units' middle nodes at 0 V while the line rises, since the gate step lifts them and delays the units; regular threshold for low leakage
xclear_b unit_b kick_ratio vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ratio reference, strong inversion for matching
xf1a mid_f bias_p rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ copy of xm3, about 100 nA
xf1b ratio_gate bias_p mid_f rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr ratio_gate ratio_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=17.5 ad=0.174 as=0.174 pd=1.78 ps=1.78              $ 2.7 uA/sq, the units' density

* starving mirror units, two devices in series each
* Each unit is two separate 0.6/20 devices, 24 um2 in all. At 0.42 um and 20 um the kit's regular
* bin gives a negative pclm at ss, so no device here is narrower than 0.6 um.
xua1 mirror_p ratio_gate unit_a vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78             $ low threshold, so the ratio line's PMOS copy keeps its headroom on a 0.81 V rail at ss and 0 C
xua2 unit_a ratio_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xub1 unit_top ratio_gate unit_b vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xub2 unit_b ratio_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsw mirror_p fast unit_top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ wide, so its drop is negligible; on the drain side, so an idle unit stops at once and trails no subthreshold current
xfastp fast rate_slow rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastn fast rate_slow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage current mirror
xdummy1 dummy vss rail_switched rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ copies of the stage switches, so the mirror sees the same source drop in both settings
xdummy2 rail_switched vss rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim dummy trim vss sky130_fd_pr__res_high_po w=0.35 l=40                                                             $ sets the mean ratio to 2.00 at tt
xpra mirror_mid mirror_p trim rail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ four stage sources, two by two, since its offset is common to all stages and was the largest share of the ratio spread
xprb mirror_mid mirror_p trim rail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprc mirror_p mirror_p mirror_mid rail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprd mirror_p mirror_p mirror_mid rail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1
xgo1 top1 phase3 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ charge while the previous phase is low
xhold1 source1 phase1 top1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ and until this stage trips
xc1 ramp1 mirror_p source1 rail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ switched at its source, so no stored charge reaches the ramp
xreset1 ramp1 phase3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1 vss ramp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2.55 ad=0.7395 as=0.7395 pd=5.68 ps=5.68                    $ about a quarter smaller than the others, so that stage 1 trips first after a start from rest
xdet1 trip1 ramp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ trips at about 400 nA/sq
xy1 pull1 bias_p rail rail sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38                     $ about 100 nA
xen1 trip1 phase1 pull1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearm1 trip1 phase_b3 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ lifts the trip node while the stage is held in reset
xqp1 sharp1 trip1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ fires a few hundred mV below the rail
xqn1 sharp1 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 20 nA, the most this stage can waste while the trip node is mid-rail
xqr1 sharp1 phase3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1 trip1 sharp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap1 phase_b1 sharp1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp1 phase_b1 phase_b3 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan1 phase_b1 sharp1 nand1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn1 nand1 phase_b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 phase1 phase_b1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 phase1 phase_b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
xgo2 top2 phase1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 source2 phase2 top2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 ramp2 mirror_p source2 rail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset2 ramp2 phase1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2 vss ramp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ gate capacitance, which shrinks with slow devices and grows with fast ones
xdet2 trip2 ramp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xy2 pull2 bias_p rail rail sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xen2 trip2 phase2 pull2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearm2 trip2 phase_b1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp2 sharp2 trip2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 sharp2 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqr2 sharp2 phase1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2 trip2 sharp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap2 phase_b2 sharp2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp2 phase_b2 phase_b1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan2 phase_b2 sharp2 nand2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn2 nand2 phase_b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 phase2 phase_b2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 phase2 phase_b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3
xgo3 top3 phase2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold3 source3 phase3 top3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 ramp3 mirror_p source3 rail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset3 ramp3 phase2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3 vss ramp3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdet3 trip3 ramp3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xy3 pull3 bias_p rail rail sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xen3 trip3 phase3 pull3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearm3 trip3 phase_b2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp3 sharp3 trip3 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn3 sharp3 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqr3 sharp3 phase2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3 trip3 sharp3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap3 phase_b3 sharp3 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp3 phase_b3 phase_b2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan3 phase_b3 sharp3 nand3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn3 nand3 phase_b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 phase3 phase_b3 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 phase3 phase_b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock buffer
xb1p clock_b phase1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1n clock_b phase1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p clk clock_b rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n clk clock_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwire_bias_n bias_n vss 5f
cwire_bias_p bias_p vss 5f
cwire_ratio ratio_gate vss 10f
cwire_mirror mirror_p vss 10f
cwire_phase1 phase1 vss 3f
cwire_phase2 phase2 vss 3f
cwire_phase3 phase3 vss 3f
.ends osc
