# Port budgets against the built tree, then the repair that SKIP_CTS_REPAIR_TIMING left out
set ::clock_tree_built 1
source $::env(MARCH_C_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after the post-CTS repair failed: $message"
}
check_placement -verbose
