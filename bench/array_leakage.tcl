# Standby current of the drawn core from the rawfiles that bench/array_leakage.sp writes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas standby.tcl]

set vdd $env(SIGNOFF_VDD)

foreach pattern {ones zeros} level {1 0} {
    set plot [rawfile::read_last [file join $env(SIGNOFF_DIR) array_leakage_$pattern.raw]]
    set times [rawfile::vector $plot time]
    set start [expr {[lindex $times end] / 2.0}]

    # A cell left between its rails draws tens of microamps, so every storage node must sit
    # within 10% of its rail over the whole averaging window. The dummy row (row 16) holds a
    # checkerboard and the replica column (column 16) holds 1, whatever the array stores.
    if {[catch {standby::check_states $plot $pattern $level $vdd $start} message]} {
        puts "Error: $message"
        exit 1
    }

    set current 0.0
    foreach source {varray vwbl vwblb vrbl} {
        set current [expr {$current - [standby::average $times [rawfile::vector $plot i($source)] $start]}]
    }
    set array($pattern) $current
    puts [format "%s_ua = %.5f" $pattern [expr {1e6 * $current}]]
}

lassign [standby::worst $array(ones) ones $array(zeros) zeros] worst current
puts [format "standby_ua = %.5f" [expr {1e6 * $current}]]
