* Bit rate of the oscillator at both settings, loaded by the sequencer's clock pins

.include circuits/osc.spice

.param rail_v = {vdd}

* supply ramped from a dead rail, slow setting first
* The slow setting is measured first because it settles within a period of the start, while the
* first slow period after a switch from fast runs about 2% long. The fast setting settles within a
* period of the switch, so this order needs the shortest run.
vsupply supply 0 pwl(0 0 0.5u {rail_v})
rsupply supply rail 10
vselect select 0 pwl(0 0 0.5u {rail_v} 9.5u {rail_v} 9.502u 0)
xselect select 0 0 rail rail rate_slow sky130_fd_sc_hd__buf_1

xosc rail 0 rate_slow clk osc

* clock load of the sequencer's 15 flip-flops
* One flip-flop is real. The other 14 clock pins (1.79 fF each in the kit's Liberty) are one gate
* pair with the area of 11 inv_1 inputs, which gives the same load as 22 devices with 2. The rates
* moved by under 0.2% with every clock load removed, so nothing finer is needed here.
xflop clk 0 rail 0 0 rail rail flop_q sky130_fd_sc_hd__dfrtp_1
xloadn clock_load clk 0 0 sky130_fd_pr__nfet_01v8 w=7.15 l=0.15 ad=2.07 as=2.07 pd=14.88 ps=14.88             $ 11 times the nfet of inv_1
xloadp clock_load clk rail rail sky130_fd_pr__pfet_01v8_hvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58      $ 11 times the pfet of inv_1

* estimated wire load of the clock net
cwire_clk clk 0 30f

* The flip-flop is only clock load here, so the default truncation-error control is kept.
.csparam supply_level = {rail_v}

.control
set num_threads=1
save v(clk)

* from a dead rail, every node at 0 V and no operating point
tran 1n 18u uic

* rising edges in the settled windows of each setting
* Each window holds at least two periods at about 300 kHz (the slow row's floor), so a fast setting
* that runs at the slow rate still prints a figure for the fast row to judge.
let half = supply_level / 2
let stamp = time
let level = v(clk)
let last = length(stamp) - 1
let slow_first = 0
let slow_last = 0
let slow_edges = 0
let fast_first = 0
let fast_last = 0
let fast_edges = 0
let i = 1
while i <= last
  if level[i - 1] < half
    if level[i] >= half
      let crossing = stamp[i - 1] + (half - level[i - 1]) * (stamp[i] - stamp[i - 1]) / (level[i] - level[i - 1])
      if crossing > 2.5u
        if crossing < 9.5u
          if slow_edges = 0
            let slow_first = crossing
          end
          let slow_last = crossing
          let slow_edges = slow_edges + 1
        end
      end
      if crossing > 11.5u
        if fast_edges = 0
          let fast_first = crossing
        end
        let fast_last = crossing
        let fast_edges = fast_edges + 1
      end
    end
  end
  let i = i + 1
end

* each rate on its own, so a setting that runs slow or stops still leaves the other's figure
echo "rate: clock edges, fast $&fast_edges slow $&slow_edges"
if fast_edges >= 2
  let fast_khz = (fast_edges - 1) / (fast_last - fast_first) / 1e3
  print fast_khz
end
if slow_edges >= 2
  let slow_khz = (slow_edges - 1) / (slow_last - slow_first) / 1e3
  print slow_khz
end
if fast_edges >= 2 and slow_edges >= 2
  let ratio = fast_khz / slow_khz
  print ratio
end

* time points, iterations and CPU time for the simulation-time record
rusage all
.endc
.end
