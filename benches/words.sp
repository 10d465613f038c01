brisk-coil word read from a bench rail, no carrier
.include circuits/tag.spice

.param word=0 speed_khz=1000
.param rail_v={vdd}
.param tmax=2n trtol=1
.param a1_level={rail_v*floor(word/2)}
.param a2_level={rail_v*(word-2*floor(word/2))}
.param slow_level={speed_khz < 750 ? rail_v : 0}
.param slot={1m/speed_khz}

* The run stops on the first whole frame. The ceiling leaves room for a rate 40% under the setting,
* the lowest that the bit reader accepts.
.param ceiling={3u + 18*slot}

* bench rail, ramped so that the reset runs as in use
vsupply supply 0 pwl(0 0 0.5u {rail_v})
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

* Only the selected word line is strobed, so the sum marks the read slot of any word.
bstrobe strobe 0 v=v(xtag.xbody.wl0)+v(xtag.xbody.wl1)+v(xtag.xbody.wl2)+v(xtag.xbody.wl3)
rstrobe strobe 0 1meg

* With the default trtol and a 2 ns maximum step, a flip-flop of the sequencer settled on the wrong
* side of a clock edge, so the cells get the tighter truncation-error control. The control section
* sets it, since .options takes no parameters. Even so, a 2 ns step misreads the cells at fast_hot
* from a 1.2 V rail, so the fast_hot row sets 0.5 ns.
* KLU took a quarter off the read of word 00 at tt, with the same bits and rate.
.options klu
.tran {tmax} {ceiling} 0 {tmax} uic
.csparam ceiling={ceiling}
.csparam threshold={rail_v/2}
.csparam trtol_value={trtol}

.control
* The core is simulated from its extraction, which names the switch gate xswitch_gate.
save xtag.xbody.xanalog.xcore.xswitch_gate strobe
option trtol=$&trtol_value

* first read slot, then the stop bit of the first frame, then half a slot more
stop when v(strobe) > $&threshold
run
let done = time[length(time)-1] gt ceiling*0.999
if done = 0
  let first_read = time[length(time)-1]
  delete all
  stop when v(strobe) < $&threshold
  resume
end
let done = time[length(time)-1] gt ceiling*0.999
if done = 0
  delete all
  stop when v(strobe) > $&threshold
  resume
end
let done = time[length(time)-1] gt ceiling*0.999
if done = 0
  let stop_bit = time[length(time)-1]
  let finish = stop_bit + (stop_bit - first_read)/16
  delete all
  stop when time > $&finish
  resume
end
let end_us = time[length(time)-1]*1e6
echo "words run ended at $&end_us us"

* No waveform is written without a whole frame, so the bit reader fails the read.
let done = time[length(time)-1] gt ceiling*0.999
if done = 0
  wrdata gate.txt v(xtag.xbody.xanalog.xcore.xswitch_gate)
else
  echo "error: no whole frame by the ceiling"
end

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
