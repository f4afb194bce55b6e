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
    set checks {}
    for {set row 0} {$row <= 16} {incr row} {
        for {set column 0} {$column <= 16} {incr column} {
            if {$column == 16} {
                set bit 1
            } elseif {$row == 16} {
                set bit [expr {($row + $column) % 2}]
            } else {
                set bit $level
            }
            foreach node {q qb} rail [list $bit [expr {1 - $bit}]] {
                set name ${node}_${row}_$column
                lappend checks [list $name [rawfile::vector $plot v(xarray.$name)] $rail]
            }
        }
    }
    set unresolved [standby::unresolved $times $checks $vdd $start]
    if {[llength $unresolved] > 0} {
        puts "Error: storing $pattern, [llength $unresolved] storage nodes are not within 10% of a rail, e.g. [lrange $unresolved 0 3]"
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
