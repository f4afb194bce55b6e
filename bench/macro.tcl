# Bit errors of the macro bench, from the rawfile and log that bench/macro.sp writes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas macro.tcl]
source [file join $root scripts macro_pattern.tcl]

set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)

if {[catch {
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    macro::states $log $vdd 512

    set plot [rawfile::read_last [file join $folder macro.raw]]
    set outputs {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend outputs [rawfile::vector $plot v(q$bit)]
    }
    set result [macro::errors [rawfile::vector $plot time] $outputs [pattern::cycles] $vdd]
} message]} {
    puts "Error: $message"
    exit 1
}

# the first failures, by cycle and bit, for the designer
set cycles [pattern::cycles]
foreach failure [lrange [dict get $result failures] 0 9] {
    lassign $failure cycle bit what
    lassign [lindex $cycles $cycle] operation address data
    puts [format "Failure: cycle %d (%s, address %d, data 0x%04X), Q%d %s" $cycle $operation $address $data $bit $what]
}

puts "reads = [dict get $result reads]"
puts "read_errors = [dict get $result read_errors]"
puts "hold_errors = [dict get $result hold_errors]"
puts "errors = [expr {[dict get $result read_errors] + [dict get $result hold_errors]}]"
