# March C- controller in the stock flow, sky130hd
export DESIGN_NAME = march_c
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/march_c.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/march_c.sdc

# The SDC is read again after the tree is built, where ORFS has already unset SDC_FILE.
export MARCH_C_SDC = $(SDC_FILE)

# Slow and fast Liberty, timed and repaired together. SLOW_LIB_FILES and FAST_LIB_FILES are set by the
# project's Makefile, which times the routed layout with the same files.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Timing is repaired in POST_CTS_TCL, once the port budgets have been set against the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# small die
export CORE_UTILIZATION = 35
