# ==============================================================================
# config.mk  ORFS design configuration of wake_seq
# ==============================================================================

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = wake_seq
export DESIGN_NICKNAME    = wake_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/wake_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan and placement
# The stock power grid needs a core of about 60 um or more across, so the
# utilization is low.
export CORE_UTILIZATION   = 10
export PLACE_DENSITY      = 0.6
export MAKE_TRACKS        = $(SEQ_FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 applies to the clock tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- routing and fill
export FASTROUTE_TCL      = $(SEQ_FLOW_DIR)/fastroute.tcl
# Decap cells are kept out of the fill, which runs after routing, because
# they break DRC when placed there
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/corner_slack.tcl
