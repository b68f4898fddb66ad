FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/control.sv
export SDC_FILE = $(FLOW_DIR)/control.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing repair runs on both corners, so hold is fixed at the fast one and setup at the slow one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# The stock power grid needs about 54 um of core each way for its TopMetal straps, so the core is
# fixed at 122 sites by 15 rows rather than sized from a utilisation. Its ring ends 16.5 um outside
# the core: a margin of 17.5 um left the clk pin's Metal3 too close to a ring via, so it is 21 um.
export DIE_AREA = 0 0 99.84 102.06
export CORE_AREA = 20.16 22.68 78.72 79.38
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's own tracks do not line up with the 0.48 x 0.42 cell grid.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells reach far into the row on Metal1, where routes already lie, so only plain fillers
# are placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 1
