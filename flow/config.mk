BIST_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = biorix_bist
export DESIGN_NICKNAME = biorix_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BIST_ROOT)/rtl/biorix_bist.sv
export SDC_FILE = $(BIST_ROOT)/flow/bist.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME = $(BIST_ROOT)/build/bist_flow

# both corners repaired, so the slow corner sets setup and the fast one hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 30
# pins on the die edge sat 0.3 um from the ring's via stacks, which the clock's
# wider spacing rule could not meet
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(BIST_ROOT)/flow/tracks.tcl

# the port budgets count from the built tree, so the cts step's own repair is
# skipped and the constraints are read again before repairing
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_ROOT)/flow/post_cts.tcl
export BIST_SDC = $(BIST_ROOT)/flow/bist.sdc

# routing
export FASTROUTE_TCL = $(BIST_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
