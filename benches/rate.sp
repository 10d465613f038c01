* Bit rate of the oscillator at both settings, loaded by the sequencer's clock pins

.include circuits/osc.spice

* supply ramped from a dead rail, and rate select
vsupply supply 0 pwl(0 0 0.5u {vdd})
rsupply supply rail 10
vselect select 0 pwl(0 0 7.5u 0 7.502u {vdd})
xselect select 0 0 rail rail rate_slow sky130_fd_sc_hd__buf_1

xosc rail 0 rate_slow clk osc

* clock load of the sequencer's 15 flip-flops
* Two are real flip-flops. The other 13 clock pins (1.79 fF each in the kit's Liberty) are 10
* inverter inputs (2.30 fF each), which cost far less CPU time than 13 more flip-flops.
xflop1 clk 0 rail 0 0 rail rail flop_q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk flop_q1 rail 0 0 rail rail flop_q2 sky130_fd_sc_hd__dfrtp_1
xclock1 clk 0 0 rail rail clock_out1 sky130_fd_sc_hd__inv_1
xclock2 clk 0 0 rail rail clock_out2 sky130_fd_sc_hd__inv_1
xclock3 clk 0 0 rail rail clock_out3 sky130_fd_sc_hd__inv_1
xclock4 clk 0 0 rail rail clock_out4 sky130_fd_sc_hd__inv_1
xclock5 clk 0 0 rail rail clock_out5 sky130_fd_sc_hd__inv_1
xclock6 clk 0 0 rail rail clock_out6 sky130_fd_sc_hd__inv_1
xclock7 clk 0 0 rail rail clock_out7 sky130_fd_sc_hd__inv_1
xclock8 clk 0 0 rail rail clock_out8 sky130_fd_sc_hd__inv_1
xclock9 clk 0 0 rail rail clock_out9 sky130_fd_sc_hd__inv_1
xclock10 clk 0 0 rail rail clock_out10 sky130_fd_sc_hd__inv_1

* estimated wire load of the clock net
cwire_clk clk 0 30f

* The flip-flops are only clock load here, so the default truncation-error control is kept. It
* halves the CPU time, and the rates stay within 0.12% of a run with a 0.25 ns maximum step.
.csparam supply_level = {vdd}

.control
set num_threads=1
save v(clk)

* from a dead rail, every node at 0 V and no operating point
tran 1n 21u uic

* rising edges in the windows after the bias and after the setting have settled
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
        if crossing < 7.4u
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

if fast_edges >= 3 and slow_edges >= 3
  let fast_khz = (fast_edges - 1) / (fast_last - fast_first) / 1e3
  let slow_khz = (slow_edges - 1) / (slow_last - slow_first) / 1e3
  let ratio = fast_khz / slow_khz
  print fast_khz slow_khz ratio
else
  echo "rate: too few clock edges, fast $&fast_edges slow $&slow_edges"
end
.endc
.end
