# ==================================================================================================
# config.mk   OpenROAD flow settings of the test-mode sequencer
# ==================================================================================================

# LEAWELL_ROOT is set by seq_flow.sh to the project's root.

export DESIGN_NAME           = seq
export DESIGN_NICKNAME       = seq
export PLATFORM              = ihp-sg13g2

export VERILOG_FILES         = $(LEAWELL_ROOT)/rtl/seq.sv
export SDC_FILE              = $(LEAWELL_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND    = slang

# ---- Corners -------------------------------------------------------------------------------------
# The flow repairs every listed corner. Timing is reported at each of them after routing.

export CORNERS               = slow fast
export HOLD_SLACK_MARGIN     = 0.1
export SETUP_SLACK_MARGIN    = 0.0

# ---- Floorplan -----------------------------------------------------------------------------------
# The core is sized for 31 pins and the power ring, not for the few cells.

export DIE_AREA              = 0 0 120 120
export CORE_AREA             = 17.5 17.5 102.5 102.5
export PLACE_DENSITY         = 0.50
export MAKE_TRACKS           = $(LEAWELL_ROOT)/flow/make_tracks.tcl

# ---- Clock tree ----------------------------------------------------------------------------------
# The Liberty fanout limit of 8 applies to the clock nets too.

export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100
export POST_CTS_TCL          = $(LEAWELL_ROOT)/flow/clock_names.tcl

# ---- Routing and finish --------------------------------------------------------------------------
# Plain fill cells only. The platform's decap cells are left out of the fill.

export FASTROUTE_TCL         = $(LEAWELL_ROOT)/flow/fastroute.tcl
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(LEAWELL_ROOT)/flow/corner_report.tcl
