# Measurements behind the timed model's corner table

namespace eval model {}

# First time at or after from where values cross level, rising, falling or either way,
# interpolated between samples.
proc model::crossing {times values level direction {from -1e300}} {
    if {$direction ni {rise fall either}} {
        error "model: crossing direction must be rise, fall or either, not $direction"
    }
    set count [llength $times]
    if {$count != [llength $values]} {
        error "model: [llength $values] values against $count times"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set rising [expr {($v0 < $level && $v1 >= $level) || ($v0 == $level && $v1 > $level)}]
        set falling [expr {($v0 > $level && $v1 <= $level) || ($v0 == $level && $v1 < $level)}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
            if {$time >= $from} {
                return $time
            }
        }
    }
    error "model: no [expr {$direction eq "either" ? "" : "$direction "}]crossing of $level after $from"
}

# Value at time, interpolated, from a series in rising time.
proc model::at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "model: time $time is outside the run"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# Sense trip from a DC sweep of the sense input: the input at which the output crosses it.
proc model::trip {inputs outputs} {
    set gaps {}
    foreach in $inputs out $outputs {
        lappend gaps [expr {$out - $in}]
    }
    set crossings {}
    for {set i 1} {$i < [llength $inputs]} {incr i} {
        set g0 [lindex $gaps [expr {$i - 1}]]
        set g1 [lindex $gaps $i]
        if {($g0 > 0) != ($g1 > 0)} {
            set x0 [lindex $inputs [expr {$i - 1}]]
            set x1 [lindex $inputs $i]
            lappend crossings [expr {$x0 + $g0 * ($x1 - $x0) / ($g0 - $g1)}]
        }
    }
    if {[llength $crossings] != 1} {
        error "model: the sense output crosses its input [llength $crossings] times in the sweep, not once"
    }
    return [lindex $crossings 0]
}

# Effective read current over the swing from high down to low: the constant current that
# discharges a fixed capacitance over the swing in the same time, (high - low) / integral dV/I.
proc model::read_current {volts currents low high} {
    if {$low >= $high} {
        error "model: read current swing from $high V down to $low V is empty"
    }
    set points {}
    foreach v $volts i $currents {
        if {$v >= $low && $v <= $high} {
            lappend points [list $v $i]
        }
    }
    foreach edge [list $low $high] {
        lappend points [list $edge [model::at_voltage $volts $currents $edge]]
    }
    set points [lsort -real -index 0 -unique $points]
    set inverse 0.0
    foreach point [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $point v0 i0
        lassign $next v1 i1
        if {$i0 <= 0 || $i1 <= 0} {
            error "model: the read current is not positive at [expr {$i0 <= 0 ? $v0 : $v1}] V"
        }
        set inverse [expr {$inverse + 0.5 * ($v1 - $v0) * (1.0 / $i0 + 1.0 / $i1)}]
    }
    return [expr {($high - $low) / $inverse}]
}

# Current at a voltage of a DC sweep, interpolated, whichever way the sweep runs.
proc model::at_voltage {volts currents voltage} {
    set pairs {}
    foreach v $volts i $currents {
        lappend pairs [list $v $i]
    }
    set pairs [lsort -real -index 0 $pairs]
    set sortedVolts {}
    set sortedCurrents {}
    foreach pair $pairs {
        lappend sortedVolts [lindex $pair 0]
        lappend sortedCurrents [lindex $pair 1]
    }
    if {$voltage < [lindex $sortedVolts 0] || $voltage > [lindex $sortedVolts end]} {
        error "model: $voltage V is outside the sweep"
    }
    return [model::at $sortedVolts $sortedCurrents $voltage]
}

# Wordline lag: how much later than start a current that rises with its wordline has carried
# the charge that its final value would have from start. The last sample must be settled.
proc model::lag {times currents start} {
    set final [lindex $currents end]
    if {$final <= 0} {
        error "model: the stack current ends at $final A, not positive"
    }
    set charge 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set charge [expr {$charge + 0.5 * ($t1 - $t0) * ($i0 + $i1)}]
    }
    return [expr {[lindex $times end] - $start - $charge / $final}]
}

# Bitline capacitance from a forced ramp from high down to low: the charge into the column less
# what its DC current at each voltage would carry, over the swing.
proc model::capacitance {times volts currents dcVolts dcCurrents low high} {
    set start [model::crossing $times $volts $high fall]
    set end [model::crossing $times $volts $low fall $start]
    set charge 0.0
    set previous {}
    foreach t $times v $volts i $currents {
        if {$t < $start || $t > $end} {
            continue
        }
        set excess [expr {$i - [model::at_voltage $dcVolts $dcCurrents $v]}]
        if {$previous ne ""} {
            lassign $previous t0 e0
            set charge [expr {$charge + 0.5 * ($t - $t0) * ($e0 + $excess)}]
        }
        set previous [list $t $excess]
    }
    if {$previous eq ""} {
        error "model: no sample on the ramp from $high V to $low V"
    }
    set capacitance [expr {$charge / ($low - $high)}]
    if {$capacitance <= 0} {
        error "model: the bitline capacitance comes out at $capacitance F"
    }
    return $capacitance
}

# Offsets of the registers' data edges from the clock (positive: more time to spare) and whether
# each captured. The figure is the least offset above which every register captured.
proc model::bound {offsets passes} {
    set pairs {}
    foreach offset $offsets pass $passes {
        lappend pairs [list $offset $pass]
    }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    if {![lindex $pairs 0 1]} {
        error "model: no register captures at the largest offset, [lindex $pairs 0 0] s"
    }
    set bound [lindex $pairs 0 0]
    foreach pair $pairs {
        if {![lindex $pair 1]} {
            return $bound
        }
        set bound [lindex $pair 0]
    }
    error "model: every register captures down to the smallest offset, [lindex $pairs end 0] s"
}

# Figures printed as "name = number" in a log; a name printed twice keeps its last value.
proc model::figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# Levels that a deck's .ic lines set, for a given bit and supply: node -> volts.
# Each value is 0, a number, or a braced expression in bit and vdd.
proc model::ic_levels {deck bit vdd} {
    set levels [dict create]
    foreach line [split $deck "\n"] {
        if {![regexp -nocase {^\s*\.ic\s+(.*)$} $line -> rest]} {
            continue
        }
        set rest [string trim $rest]
        while {$rest ne ""} {
            if {![regexp -nocase {^v\(([^)]+)\)\s*=\s*(\{[^\}]*\}|[-+0-9.eE]+)\s*(.*)$} $rest -> node value rest]} {
                error "model: cannot read the .ic line: $line"
            }
            set value [string trim $value "{}"]
            set formula [regsub -all {\mvdd\M} [regsub -all {\mbit\M} $value $bit] $vdd]
            if {[catch {expr $formula} level] || ![string is double -strict $level]} {
                error "model: cannot evaluate the .ic value $value in: $line"
            }
            dict set levels [string tolower $node] $level
        }
    }
    if {[dict size $levels] == 0} {
        error "model: the deck sets no state with .ic"
    }
    return $levels
}

# Corner table text: a comment header and one "name value" line for each parameter in order.
proc model::table {header names figures} {
    set lines {}
    foreach line [split $header "\n"] {
        lappend lines "# $line"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model: no figure for $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "model: $name is not a number: $value"
        }
        lappend lines [format "%s %.6g" $name $value]
    }
    return "[join $lines \n]\n"
}

proc model::error_pct {model transistors} {
    if {$transistors <= 0} {
        error "model: transistor figure $transistors is not positive"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}
