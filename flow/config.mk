export PLATFORM    = asap7
export DESIGN_NAME = orcdqs_logic

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/orcdqs_edge_count.sv $(DESIGN_DIR)/../rtl/orcdqs_logic.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
# The flow unsets SDC_FILE before its hooks run, so the post-tree hook reads the SDC under this name.
export ORCDQS_SDC    = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the slow corner, and every later repair sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair hold to 20 ps (the kit counts in ps), so that routed parasitics keep it met.
export HOLD_SLACK_MARGIN = 20

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

export NUM_CORES = 2

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
