brisk-coil word read from a bench rail, no carrier
.include circuits/tag.spice

.param word=0 speed_khz=1000
.param a1_level={vdd*floor(word/2)}
.param a2_level={vdd*(word-2*floor(word/2))}
.param slow_level={speed_khz < 750 ? vdd : 0}
.param slot={1m/speed_khz}
.param tstop={3u + 11*slot}

* bench rail, ramped so that the reset runs as in use
vsupply supply 0 pwl(0 0 0.5u {vdd})
rsupply supply rail 10

* With no field the coil only shorts the tank at DC. Its winding resistance stands in for it, so
* that the tank does not ring at 1 GHz and hold the time step down.
rcoil coil_p coil_n 0.593
xtag coil_p coil_n rail 0 a1 a2 slow tag

va1 a1_source 0 {a1_level}
ra1 a1_source a1 1k
va2 a2_source 0 {a2_level}
ra2 a2_source a2 1k
vslow slow_source 0 {slow_level}
rslow slow_source slow 1k

* With the default trtol and a 2 ns maximum step, a flip-flop of the sequencer settled on the wrong
* side of a clock edge, so the cells get the tighter truncation-error control.
.options trtol=1
.tran 2n {tstop} uic

.control
* The core is simulated from its extraction, which names the switch gate xswitch_gate.
save xtag.xbody.xanalog.xcore.xswitch_gate
run
wrdata gate.txt v(xtag.xbody.xanalog.xcore.xswitch_gate)

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
