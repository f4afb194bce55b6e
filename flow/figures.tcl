# Routing violations and worst slack of the routed controller, at the slow and fast corners
# openroad -exit -no_init flow/figures.tcl, with MARCH_C_RESULTS, MARCH_C_LOGS, SLOW_LIB_FILES, FAST_LIB_FILES and RCX_RULES set

proc fail {message} {
    puts "figures: $message"
    exit 1
}

foreach name {MARCH_C_RESULTS MARCH_C_LOGS SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set results $::env(MARCH_C_RESULTS)
set routed $results/5_route.odb
set metrics $::env(MARCH_C_LOGS)/5_2_route.json
foreach file [list $routed $metrics] {
    if {![file readable $file]} { fail "$file is missing" }
}

# DRC violations and antenna violations left by the detailed router; the antenna count is printed
# before and after the antenna repair, and the last one stands
set channel [open $metrics]
set text [read $channel]
close $channel
if {[regexp -all {"detailedroute__route__drc_errors"} $text] != 1
    || ![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> drc]} {
    fail "no single count of routing violations in $metrics"
}
set antenna [regexp -all -inline {"detailedroute__antenna__violating__nets":\s*(\d+)} $text]
if {![llength $antenna]} { fail "no count of antenna violations in $metrics" }
set violations [expr {$drc + [lindex $antenna end]}]
puts "route: $drc DRC violations, [lindex $antenna end] nets with antenna violations"

# both corners in one session
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $routed

# parasitics of the routed nets
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/march_c_figures.spef
read_spef $results/march_c_figures.spef

set ::clock_tree_built 1
source flow/march_c.sdc

# every endpoint and port constrained, or the slack would leave paths out
if {![check_setup -verbose]} { fail "check_setup found unconstrained or unclocked paths" }

set setup {}
set hold {}
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock -digits 3
    report_checks -path_delay min -corner $corner -format full_clock -digits 3
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold [sta::worst_slack -min -corner $corner]
    puts "$corner: setup [lindex $setup end] ns, hold [lindex $hold end] ns"
}

puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
