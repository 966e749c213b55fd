CONFIG := signoff/devnap.toml
CORNER ?= tt
JOBS ?= 2
PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

BENCHES := march sequence sleep power access rsnm drv sa_offset
STIMULUS := march sequence sleep power access screen

.PHONY: all sequencer stimulus array layout rules crossings setup_hold settle screen test ci seq_bench seq_reset seq_flow $(BENCHES)

all: sequencer

# SEQUENCER
sequencer: build/devnap_sequencer.spice build/devnap_sequencer.vvp

build/devnap_sequencer.json: rtl/devnap_sequencer.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -l build/devnap_sequencer.yosys.log -c rtl/synth.tcl

build/devnap_sequencer.spice: build/devnap_sequencer.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< -o $@ --cells $(KIT_CELLS) --source rtl/devnap_sequencer.sv \
	    --port-order rtl/devnap_sequencer.sv

build/devnap_sequencer.vvp: rtl/devnap_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# GENERATED SOURCES
# Both are committed; these targets rewrite them after a change to their script.
stimulus:
	$(PYTHON) benches/stimulus.py $(STIMULUS)

array:
	$(PYTHON) cells/devnap_array.py

# LAYOUT
# The array and header GDS go to build/layout; the rule script measures LU.b and
# the wide-metal spacing on both.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devnap_layout.py

rules: layout
	$(PYTHON) layout/rules.py build/layout/devnap_array.gds
	$(PYTHON) layout/rules.py build/layout/devnap_header.gds

# BENCHES
# One bench at one corner, for example: make march CORNER=ss
$(BENCHES): sequencer layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# SEQUENCER CHECKS
seq_bench:
	rtl/devnap_sequencer_tb.sh

seq_reset:
	rtl/devnap_sequencer_reset_tb.sh

seq_flow:
	$(PYTHON) flow/run.py

# CROSSINGS
# Run once outside CI: each block's shortest bench at the crossings beyond the five
# corners (slow and hot, fast and hot at low supply, fast and cold, and the passives
# against the transistors), with the corners and rows of benches/crossings.toml.
# The reports go to build/crossings.
crossings: sequencer layout
	signoff sim benches/crossings.toml rsnm drv sa_offset array_block header_block \
	    -j $(JOBS) --out build/crossings

# DATASHEET
# Run once outside CI, on the extracted array and header at the corners of
# benches/datasheet.toml, and the runs go to $(DATASHEET_OUT). setup_hold bisects the
# input change against the CLK edge, setup at ss (-20 and 85 C) and hold at ff, in
# about 47 CPU minutes. settle runs the transistor wake at each SETTLE setting at tt
# and ss, in about 26 CPU minutes.
DATASHEET := benches/datasheet.toml
DATASHEET_OUT ?= build/datasheet

setup_hold: sequencer layout
	signoff sim $(DATASHEET) setup --corner ss --at temp=-20,85 --samples 0 -j $(JOBS) --out $(DATASHEET_OUT)/setup
	signoff sim $(DATASHEET) hold --corner ff --samples 0 -j 1 --out $(DATASHEET_OUT)/hold

settle: sequencer layout
	signoff sim $(DATASHEET) settle --corner tt,ss --samples 0 -j $(JOBS) --out $(DATASHEET_OUT)/settle

# SCREEN
# Run once outside CI: the rail-test screen of benches/screen.toml at the five
# corners, eight fixed seeds and both patterns, then the drv bench's samples for
# the same plot (doc/img/screen_cdf.png) and the table of levels for the datasheet.
SCREEN := benches/screen.toml
SCREEN_OUT ?= build/screen
SCREEN_JOBS ?= 3

screen: sequencer layout
	signoff sim $(SCREEN) screen --corner tt,ss,ff,sf,fs --samples 8 --at inverse=0,1 \
	    -j $(SCREEN_JOBS) --out $(SCREEN_OUT)/screen
	signoff sim $(CONFIG) drv --corner tt,ss,ff,sf,fs --samples 16 -j $(SCREEN_JOBS) --out $(SCREEN_OUT)/drv
	signoff sim $(SCREEN) screen_wake --corner tt --samples 0 -j 1 --out $(SCREEN_OUT)/wake
	$(PYTHON) benches/railtest.py levels --dir $(SCREEN_OUT)/screen/spec/screen
	$(PYTHON) doc/plots.py screen_cdf $(SCREEN_OUT)

# TESTS
test:
	$(PYTHON) -m pytest -q tests

ci: sequencer
	signoff run $(CONFIG)
