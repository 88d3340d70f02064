export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/lane_logic.sdc

# both corners repaired, each with its own Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Repair aims 0.1 ns past zero at the tree and at global routing, since the detailed routes' parasitics
# move the register read's slack by a few tens of picoseconds. Few endpoints fall within that margin.
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The floorplan's repair times the netlist with wire load models and no placement, so it is
# left out, and the buffers that synthesis put in are taken out for placement to buffer again.
export REMOVE_ABC_BUFFERS = 1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/io.tcl

# the platform's tracks miss the cell grid, and its global route adjustment makes detailed routing slow
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree, with port budgets taken against its latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export LANE_SDC = $(SDC_FILE)
export LANE_FLOW = $(PROJECT_ROOT)/flow

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export LAYER_PARASITICS_FILE = $(PROJECT_ROOT)/flow/rc.tcl

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_report.tcl
