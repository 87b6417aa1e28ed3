# Sequencer through the stock ORFS flow on IHP SG13G2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
STDCELL_LIBS = $(PLATFORM_DIR)/lib/sg13g2_stdcell

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

# The flow's own reader takes no function with a return statement, so slang reads the RTL
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# The clock leaves plenty of slack, so ABC maps for area
export ABC_AREA = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIBS)_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIBS)_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# A layer adjustment of 0.3 (the platform's is 0.05) spreads the global routes a little, which
# saved about a tenth of the detailed-routing time on this block.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Threads
export NUM_CORES = 2
