# Offset-search logic on the kit's stock flow, read from a copy in the run folder

FLOW_RUN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cfia_trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_RUN_DIR)/cfia_trim_sar.sv
export SDC_FILE = $(FLOW_RUN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2
export OR_SEED = 1

# repaired at the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.4

# Liberty allows a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_RUN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_RUN_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
