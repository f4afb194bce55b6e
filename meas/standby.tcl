# Standby current and stored-state checks over the settled part of a transient

namespace eval standby {}

# Time average of a sampled waveform from start to its last point (trapezoids).
proc standby::average {times values start} {
    if {[llength $times] != [llength $values]} {
        error "standby: [llength $times] times against [llength $values] values"
    }
    set sum 0.0
    set span 0.0
    set last [expr {[llength $times] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        if {$t1 <= $start} {
            continue
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        # the first interval may start before the window; interpolate its value at start
        if {$t0 < $start} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
            set t0 $start
        }
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0} {
        error "standby: no time after $start s to average over"
    }
    return [expr {$sum / $span}]
}

# Nodes that leave their rail by more than 10% of vdd at any point from start on. checks is a list
# of {name values rail}, with rail 0 or 1.
proc standby::unresolved {times checks vdd start} {
    set failures {}
    foreach check $checks {
        lassign $check name values rail
        if {[llength $values] != [llength $times]} {
            error "standby: $name has [llength $values] points against [llength $times] times"
        }
        foreach time $times value $values {
            if {$time >= $start && abs($value - $rail * $vdd) > 0.1 * $vdd} {
                lappend failures [format "%s=%.3fV" $name $value]
                break
            }
        }
    }
    return $failures
}

# The larger of two pattern currents and its name
proc standby::worst {first firstName second secondName} {
    if {$second > $first} {
        return [list $secondName $second]
    }
    return [list $firstName $first]
}
