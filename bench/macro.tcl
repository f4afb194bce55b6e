# Bit errors of the macro bench, from the rawfile and log that bench/macro.sp writes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root scripts macro_pattern.tcl]

set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# stored states before the first edge
set handle [open [file join $folder run.log]]
set log [read $handle]
close $handle
# ngspice prints its measures more than once, so they are gathered by name
set states [dict create]
foreach {line name value} [regexp -all -inline -line {^(cell_qb?_\d+_\d+)\s*=\s*(\S+)} $log] {
    if {![string is double -strict $value]} {
        fail "$name is '$value', not a voltage"
    }
    if {$value > 0.1 * $vdd && $value < 0.9 * $vdd} {
        fail "$name is [format %.3f $value] V before the first clock edge, not within 10% of a rail"
    }
    dict set states $name $value
}
if {[dict size $states] != 512} {
    fail "found [dict size $states] of 512 stored-state measures in run.log"
}

set plot [rawfile::read_last [file join $folder macro.raw]]
set times [rawfile::vector $plot time]
for {set bit 0} {$bit < 16} {incr bit} {
    set output($bit) [rawfile::vector $plot v(q$bit)]
}

# Index of the last sample at or before a time
proc index_at {time} {
    global times
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Level of a Q at one time, by linear interpolation
proc level {values time} {
    global times
    set low [index_at $time]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

set readErrors 0
set holdErrors 0
set reads 0
set held {}
set cycle 0
foreach entry [pattern::cycles] {
    lassign $entry operation address data
    set start [pattern::edge $cycle]
    set end [pattern::edge [expr {$cycle + 1}]]
    set first [index_at $start]
    set last [index_at $end]
    for {set bit 0} {$bit < 16} {incr bit} {
        set values [lrange $output($bit) $first $last]
        if {$operation eq "read"} {
            set expected [expr {($data >> $bit) & 1}]
            set value [level $output($bit) [expr {$end - 0.5e-9}]]
            if {$value > 0.1 * $vdd && $value < 0.9 * $vdd} {
                fail "Q$bit is [format %.3f $value] V at the end of read cycle $cycle, not resolved"
            }
            if {($value > $vdd / 2) != $expected} {
                incr readErrors
            }

            # Q changes at most once in a read cycle
            set crossings 0
            set above [expr {[lindex $values 0] > $vdd / 2}]
            foreach value $values {
                if {($value > $vdd / 2) != $above} {
                    incr crossings
                    set above [expr {!$above}]
                }
            }
            if {$crossings > 1} {
                incr readErrors
            }
            dict set held $bit $expected
        } elseif {[dict exists $held $bit]} {
            # Q holds its last read through write, idle and WE = RE = 1 cycles
            set rail [expr {[dict get $held $bit] * $vdd}]
            foreach value $values {
                if {abs($value - $rail) > 0.1 * $vdd} {
                    incr holdErrors
                    break
                }
            }
        }
    }
    if {$operation eq "read"} {
        incr reads
    }
    incr cycle
}

puts "reads = $reads"
puts "read_errors = $readErrors"
puts "hold_errors = $holdErrors"
puts "errors = [expr {$readErrors + $holdErrors}]"
