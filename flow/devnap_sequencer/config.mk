export DESIGN_NAME = devnap_sequencer
export DESIGN_NICKNAME = devnap_sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/devnap_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# SYNTHESIS
# The state encoding is chosen by hand for a glitch-free decode, so fsm recoding is off.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -nofsm

# FLOORPLAN
# The platform grid needs a core over 40 um wide for its TopMetal1 straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty limits every cell to a fanout of 8, clock buffers included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# The platform's list also holds decap cells, which are kept out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
