# Tuning search in the stock OpenROAD flow
# flow/run.sh sets SAR_PROJECT to the project's root and runs the flow in build/flow.

export DESIGN_NAME = tune_sar
export DESIGN_NICKNAME = tune_sar
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(SAR_PROJECT)/rtl/tune_sar.sv
export SDC_FILE = $(SAR_PROJECT)/flow/tune_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, each with its Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair hold with some margin, since sign-off times each corner alone
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# About 150 cells; the core keeps room for the ring's 17.5 um margin.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(SAR_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_PROJECT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(SAR_PROJECT)/flow/slack_report.tcl
