# Sequencer constraints (ns, pF)
source /opt/signoff/sdc.tcl

set period 714.0
set data_ports [get_ports {d[*]}]
set static_ports [get_ports {a1 a2 slow rst_n}]
set output_ports [get_ports {wl[*] mod rate_slow}]

# Bit clock at the top of the rate row
create_clock -name clk -period $period [get_ports clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [concat $data_ports $static_ports]
set_load 0.010 [get_ports {wl[*] rate_slow}]
set_load 0.020 [get_ports mod]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# ROM data
# The word line is up a tenth of a slot after the edge into slot 7 and the bit lines settle half a
# slot after that, so d is valid 0.6 of a period after the edge. d moves again only once the word
# line falls, after the loading edge, hence a minimum of 0.
set_input_delay {*}$outside -max [expr {0.6 * $period}] $data_ports
set_input_delay {*}$outside -min 0.0 $data_ports

# Word lines, modulation bit and rate
# The ROM needs its word line within a tenth of a slot (see the ROM data budget), and the switch
# and the oscillator take mod and rate_slow on the same terms. No receiver clocks them, so nothing
# asks for hold beyond the edge.
set_output_delay {*}$outside -max [expr {0.9 * $period}] $output_ports
set_output_delay {*}$outside -min 0.0 $output_ports

# Asynchronous pins and reset
# a1, a2 and slow may move at any time and are taken once a frame, and rst_n from the POR is
# released through the synchroniser. None has a clock, so each path is bounded to a tenth of a
# slot instead of being timed against clk, and hold is not checked.
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $static_ports
set_false_path -hold -from $static_ports
