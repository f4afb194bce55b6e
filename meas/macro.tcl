# Checks of the whole-macro bench: stored states before the first edge, and Q in every cycle

namespace eval macro {}

# Stored-state measures (cell_q_R_C, cell_qb_R_C) from the run log. ngspice prints its measures
# more than once, so they are gathered by name. Each must be a number within 10% of a rail, and
# all count of them must be found.
proc macro::states {log vdd count} {
    set states [dict create]
    foreach {line name value} [regexp -all -inline -line {^(cell_qb?_\d+_\d+)\s*=\s*(\S+)} $log] {
        if {![string is double -strict $value]} {
            error "$name is '$value', not a voltage"
        }
        if {$value > 0.1 * $vdd && $value < 0.9 * $vdd} {
            error "$name is [format %.3f $value] V before the first clock edge, not within 10% of a rail"
        }
        dict set states $name $value
    }
    if {[dict size $states] != $count} {
        error "found [dict size $states] of $count stored-state measures in run.log"
    }
    return $states
}

# Index of the last sample at or before a time
proc macro::index_at {times time} {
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

# Level of a trace at one time, by linear interpolation
proc macro::level {times values time} {
    set low [macro::index_at $times $time]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Counts the errors of the Q traces (one list of values for each bit, on times) against the
# cycles of the pattern. In a read cycle, a wrong bit 0.5 ns before the next edge is an error, and
# so is a second crossing of VDD/2. Outside reads, each Q must stay within 10% of the rail of its
# last read. Returns reads, read_errors, hold_errors and failures, one {cycle bit kind} for each.
proc macro::errors {times outputs cycles vdd} {
    set readErrors 0
    set holdErrors 0
    set reads 0
    set failures {}
    set held {}
    set cycle 0
    foreach entry $cycles {
        lassign $entry operation address data
        set start [pattern::edge $cycle]
        set end [pattern::edge [expr {$cycle + 1}]]
        set first [macro::index_at $times $start]
        set last [macro::index_at $times $end]
        for {set bit 0} {$bit < [llength $outputs]} {incr bit} {
            set trace [lindex $outputs $bit]
            set values [lrange $trace $first $last]
            if {$operation eq "read"} {
                set expected [expr {($data >> $bit) & 1}]
                set value [macro::level $times $trace [expr {$end - 0.5e-9}]]
                if {$value > 0.1 * $vdd && $value < 0.9 * $vdd} {
                    error "Q$bit is [format %.3f $value] V at the end of read cycle $cycle, not resolved"
                }
                if {($value > $vdd / 2) != $expected} {
                    incr readErrors
                    lappend failures [list $cycle $bit "reads [expr {!$expected}], not $expected"]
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
                    lappend failures [list $cycle $bit "crosses VDD/2 $crossings times"]
                }
                dict set held $bit $expected
            } elseif {[dict exists $held $bit]} {
                # Q holds its last read through write, idle and WE = RE = 1 cycles
                set rail [expr {[dict get $held $bit] * $vdd}]
                foreach value $values {
                    if {abs($value - $rail) > 0.1 * $vdd} {
                        incr holdErrors
                        lappend failures [list $cycle $bit "leaves [dict get $held $bit] in a $operation cycle"]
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
    dict create reads $reads read_errors $readErrors hold_errors $holdErrors failures $failures
}
