# March C- controller in the stock flow, sky130hd
export DESIGN_NAME = march_c
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/march_c.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/march_c.sdc

# The SDC is read again after the tree is built, where ORFS has already unset SDC_FILE.
export MARCH_C_SDC = $(SDC_FILE)

# slow and fast Liberty, timed and repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Timing is repaired in POST_CTS_TCL, once the port budgets have been set against the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# no IR drop analysis, which needs a supply net name that the platform does not use here
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
