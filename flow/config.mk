# ORFS configuration of the calibration logic
LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/calibration.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired; synthesis maps against the slow one
export CORNERS = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, which slows routing threefold.
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# fill without decaps, and metal fill for the density rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# worst slack of each corner, after extraction
export POST_FINAL_REPORT_TCL = $(LOGIC_FLOW_DIR)/corner_report.tcl
