# brisk-coil build and checks

CORNER ?= tt
SPEED ?= 1000k
WORD ?= 00

PYTHON_EXE ?= python3

# ss and ff name the locked slow_cold and fast_hot corners
corner_name = $(if $(filter ss,$(1)),slow_cold,$(if $(filter ff,$(1)),fast_hot,$(1)))
speed_khz = $(patsubst %k,%,$(SPEED))
word_index = $(if $(filter 00,$(WORD)),0,$(if $(filter 01,$(WORD)),1,$(if $(filter 10,$(WORD)),2,$(if $(filter 11,$(WORD)),3,bad))))

MERGED := build/extracted/core_merged.spice
MODEL_RUNS := build/signoff/tag.sim.model/spec/model

.PHONY: all tag carrier-cells sequencer-supply words test check layout extract model sweep-power plots clean

all: build/sequencer.spice build/sequencer_cosim.vvp

# The routed sequencer from the stock OpenROAD flow
build/sequencer.spice: rtl/sequencer.sv $(wildcard flow/*)
	TMPDIR=/tmp tclsh flow/run.tcl build/flow $@

# The sequencer's RTL compiled for the co-simulated block of the carrier run
build/sequencer_cosim.vvp: benches/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv

tag: all $(MERGED)
	signoff sim signoff/tag.toml tag --corner $(call corner_name,$(CORNER))

# The carrier run with the sequencer's cells, outside CI, as a check on the co-simulated block
carrier-cells: all $(MERGED)
	signoff sim signoff/crosscheck.toml tag_cells --corner $(call corner_name,$(CORNER))

# supply current and drive of the sequencer's cells, which the co-simulated block is fitted to
sequencer-supply: all
	signoff sim signoff/crosscheck.toml sequencer_supply --corner tt --at rail_v=0.9,1.2,1.6

words: all $(MERGED)
	@test "$(word_index)" != bad || { echo "WORD must be 00, 01, 10 or 11"; exit 1; }
	signoff sim signoff/tag.toml words --corner $(call corner_name,$(CORNER)) --at word=$(word_index) --at speed_khz=$(speed_khz)

test:
	tclsh tests/all.tcl

check: all test extract
	signoff run signoff/tag.toml
	signoff run signoff/core.toml

# The script writes core.mag and core.gds into CORE_OUT, then the PNG is rendered from the GDS
layout:
	mkdir -p build/layout
	CORE_OUT=build/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null
	test -s build/layout/core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds build/layout/core.png

# The simulated netlist is Magic's extraction with the parallel fingers merged
extract: layout
	signoff extract -D merged= signoff/core.toml
	tclsh scripts/merge_fingers.tcl build/extracted/core.spice build/extracted/core_merged.spice

$(MERGED):
	$(MAKE) extract

# model testbench at one corner: block fits, the model in Icarus and its transistor reference
model: all $(MERGED)
	signoff sim signoff/tag.toml model --corner $(call corner_name,$(CORNER))
	@echo "fitted parameters at $(call corner_name,$(CORNER)), from $(MODEL_RUNS)/$(call corner_name,$(CORNER))/params.txt:"
	@grep -v '^#' $(MODEL_RUNS)/$(call corner_name,$(CORNER))/params.txt

# rail against available power on the model at the three corners
sweep-power: all $(MERGED)
	signoff sim signoff/tag.toml model
	tclsh scripts/sweep_power.tcl $(MODEL_RUNS) doc/sweep_power.csv

# Datasheet plots, drawn from records that earlier runs left. Every plot is tried, and a missing
# record fails the target.
CARRIER_RUN ?= build/signoff/tag/spec/tag/tt
MODEL_RUN ?= build/signoff/tag/spec/model/tt

plots:
	command -v gnuplot > /dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	status=0; \
	tclsh scripts/plots.tcl rail-power doc/sweep_power.csv doc/rail_power.png || status=1; \
	tclsh scripts/plots.tcl carrier $(CARRIER_RUN) doc/carrier_tt.png || status=1; \
	tclsh scripts/plots.tcl rate $(MODEL_RUN) doc/rate_rail.png || status=1; \
	tclsh scripts/plots.tcl layout build/layout/core.png doc/core_layout.png || status=1; \
	exit $$status

clean:
	rm -rf build
