# Sequencer through the stock sky130hd flow
SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC = $(SEQUENCER_ROOT)/flow/sequencer.sdc

# Liberty corners
# The slow view is the lowest supply that the kit characterises. The rail never exceeds 1.6 V
# nor 70 C, and hot cells are the faster ones at 1.65 V, so ff_100C_1v65 bounds our fast corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_100C_1v65.lib

# Synthesis
# ORFS reads the period from the SDC as a plain number, which ours is not
export ABC_CLOCK_PERIOD_IN_PS = 714000

# Port buffers would only add transistors to the carrier run
export SYNTH_INSBUF = 0
export DONT_BUFFER_PORTS = 1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair after the tree, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
# Fifteen registers at 1.4 MHz need only small clock buffers and no dummy loads
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 16 -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load -repair_clock_nets
export PRE_CTS_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# conb_1 next to some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_ROOT)/flow/padding.tcl

# Repeatable runs
export OR_SEED = 1
export NUM_CORES = 2

# Masters for write_cdl
export SEQUENCER_CDL = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
