* Bit rate of the oscillator at both settings, loaded by the sequencer's clock pins

.include circuits/osc.spice

* supply and rate select
vsupply supply 0 {vdd}
rsupply supply rail 10
vselect select 0 pwl(0 0 7.5u 0 7.502u {vdd})
xselect select 0 0 rail rail rate_slow sky130_fd_sc_hd__buf_1

xosc rail 0 rate_slow clk osc

* clock load: the sequencer's 15 flip-flops
xff1 clk 0 rail 0 0 rail rail q1 sky130_fd_sc_hd__dfrtp_1
xff2 clk 0 rail 0 0 rail rail q2 sky130_fd_sc_hd__dfrtp_1
xff3 clk 0 rail 0 0 rail rail q3 sky130_fd_sc_hd__dfrtp_1
xff4 clk 0 rail 0 0 rail rail q4 sky130_fd_sc_hd__dfrtp_1
xff5 clk 0 rail 0 0 rail rail q5 sky130_fd_sc_hd__dfrtp_1
xff6 clk 0 rail 0 0 rail rail q6 sky130_fd_sc_hd__dfrtp_1
xff7 clk 0 rail 0 0 rail rail q7 sky130_fd_sc_hd__dfrtp_1
xff8 clk 0 rail 0 0 rail rail q8 sky130_fd_sc_hd__dfrtp_1
xff9 clk 0 rail 0 0 rail rail q9 sky130_fd_sc_hd__dfrtp_1
xff10 clk 0 rail 0 0 rail rail q10 sky130_fd_sc_hd__dfrtp_1
xff11 clk 0 rail 0 0 rail rail q11 sky130_fd_sc_hd__dfrtp_1
xff12 clk 0 rail 0 0 rail rail q12 sky130_fd_sc_hd__dfrtp_1
xff13 clk 0 rail 0 0 rail rail q13 sky130_fd_sc_hd__dfrtp_1
xff14 clk 0 rail 0 0 rail rail q14 sky130_fd_sc_hd__dfrtp_1
xff15 clk 0 rail 0 0 rail rail q15 sky130_fd_sc_hd__dfrtp_1
* estimated wire load of the clock net
cwire_clk clk 0 30f
.csparam supply_level = {vdd}

.control
set num_threads=1
save v(clk)
tran 1n 21u

* rising clock edges, averaged over the windows after the bias and after the setting have settled
let half = supply_level / 2
let stamp = time
let level = v(clk)
let last = length(stamp) - 1
let fast_first = 0
let fast_last = 0
let fast_edges = 0
let slow_first = 0
let slow_last = 0
let slow_edges = 0
let i = 1
while i <= last
  if level[i - 1] < half
    if level[i] >= half
      let crossing = stamp[i - 1] + (half - level[i - 1]) * (stamp[i] - stamp[i - 1]) / (level[i] - level[i - 1])
      if crossing > 2.5u
        if crossing < 7u
          if fast_edges = 0
            let fast_first = crossing
          end
          let fast_last = crossing
          let fast_edges = fast_edges + 1
        end
      end
      if crossing > 10.5u
        if slow_edges = 0
          let slow_first = crossing
        end
        let slow_last = crossing
        let slow_edges = slow_edges + 1
      end
    end
  end
  let i = i + 1
end

if fast_edges >= 4 and slow_edges >= 3
  let fast_khz = (fast_edges - 1) / (fast_last - fast_first) / 1e3
  let slow_khz = (slow_edges - 1) / (slow_last - slow_first) / 1e3
  let ratio = fast_khz / slow_khz
  print fast_khz slow_khz ratio
else
  echo "rate: too few clock edges, fast $&fast_edges slow $&slow_edges"
end
.endc
.end
