# Hold SNM from the two butterfly curves that bench/hold_snm.sp writes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas snm.tcl]

set folder $env(SIGNOFF_DIR)
set forcedQ [rawfile::read_last [file join $folder curve_q.raw]]
set forcedQb [rawfile::read_last [file join $folder curve_qb.raw]]
set result [snm::butterfly [rawfile::vector $forcedQ v(q)] [rawfile::vector $forcedQ v(qb)] \
    [rawfile::vector $forcedQb v(q)] [rawfile::vector $forcedQb v(qb)]]

puts [format "snm_mv = %.3f" [expr {1000 * [dict get $result snm]}]]
puts [format "upper_lobe_mv = %.3f" [expr {1000 * [dict get $result upper]}]]
puts [format "lower_lobe_mv = %.3f" [expr {1000 * [dict get $result lower]}]]
