CONFIG := signoff/devnap.toml
CORNER ?= tt
PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

BENCHES := march alias sequence sleep power access rsnm drv sa_offset
STIMULUS := march alias sequence sleep power access

.PHONY: all sequencer stimulus array test ci $(BENCHES)

all: sequencer

# SEQUENCER
sequencer: build/devnap_sequencer.spice build/devnap_sequencer.vvp

build/devnap_sequencer.json: rtl/devnap_sequencer.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -l build/devnap_sequencer.yosys.log -c rtl/synth.tcl

build/devnap_sequencer.spice: build/devnap_sequencer.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< -o $@ --cells $(KIT_CELLS) --source rtl/devnap_sequencer.sv

build/devnap_sequencer.vvp: rtl/devnap_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# GENERATED SOURCES
# Both are committed; these targets rewrite them after a change to their script.
stimulus:
	$(PYTHON) benches/stimulus.py $(STIMULUS)

array:
	$(PYTHON) cells/devnap_array.py

# BENCHES
# One bench at one corner, for example: make march CORNER=ss
$(filter-out sequence,$(BENCHES)): sequencer
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The sequence bench takes over an hour a run, so it has a configuration of
# its own outside CI.
sequence: sequencer
	signoff sim benches/sequence.toml sequence --corner $(CORNER)

# TESTS
test:
	$(PYTHON) -m pytest -q tests

ci: sequencer
	signoff run $(CONFIG)
