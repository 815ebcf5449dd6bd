# gorkey sequencer flow configuration

export DESIGN_NAME     = gorkey_sequencer
export DESIGN_NICKNAME = gorkey_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/gorkey_sequencer.sv
export SDC_FILE      = $(SEQUENCER_ROOT)/flow/constraint.sdc

# Repair both Liberty corners, not only the typical one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
