# Array standby current, the pull-up's share of it and the stored-state checks

# The core holds 256 cells, the dummy row's 16 and the replica column's 17, each with one off pull-up.
namespace eval standby {
    variable cells [expr {256 + 16 + 17}]
}

# Every storage node of the core with the rail it must hold: the 16x16 cells hold level, the dummy
# row a checkerboard and the replica column and cell a 1.
proc standby::core_levels {level} {
    set levels {}
    for {set row 0} {$row <= 16} {incr row} {
        for {set column 0} {$column <= 16} {incr column} {
            if {$row < 16 && $column < 16} {
                set bit $level
            } elseif {$column == 16} {
                set bit 1
            } else {
                set bit [expr {$column % 2}]
            }
            lappend levels q_${row}_$column $bit qb_${row}_$column [expr {1 - $bit}]
        }
    }
    return $levels
}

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

# Every cell must hold the stored pattern within 10% of a rail from start on, or the current is
# that of metastable cells and means nothing.
proc standby::check_states {plot pattern level vdd start} {
    set times [rawfile::vector $plot time]
    set checks {}
    foreach {name rail} [standby::core_levels $level] {
        lappend checks [list $name [rawfile::vector $plot v(xarray.$name)] $rail]
    }
    set unresolved [standby::unresolved $times $checks $vdd $start]
    if {[llength $unresolved] > 0} {
        error "storing $pattern, [llength $unresolved] storage nodes are not within 10% of a rail, e.g. [lrange $unresolved 0 3]"
    }
}

# The array's own supply current plus every bitline's current into the array, averaged from start.
# ngspice gives a source's current from its positive node through the source, so a supply that
# delivers current reads negative.
proc standby::array_current {plot start} {
    set times [rawfile::vector $plot time]
    set current [expr {-[standby::average $times [rawfile::vector $plot i(varray)] $start]}]
    foreach kind {wbl wblb rbl} {
        for {set column 0} {$column < 16} {incr column} {
            set current [expr {$current + [standby::average $times [rawfile::vector $plot i(vsense_$kind$column)] $start]}]
        }
    }
    set current [expr {$current + [standby::average $times [rawfile::vector $plot i(vsense_drbl)] $start]}]
    if {$current <= 0} {
        error "standby: array current is [format %.4g $current] A, not positive"
    }
    return $current
}

proc standby::periphery_current {plot start} {
    set times [rawfile::vector $plot time]
    expr {-[standby::average $times [rawfile::vector $plot i(vperiphery)] $start]}
}

# Drain current of the lone off pull-up, which flows through the zero-volt source under its drain
proc standby::pullup_current {plot start} {
    set times [rawfile::vector $plot time]
    set current [standby::average $times [rawfile::vector $plot i(vpullup_drain)] $start]
    if {$current <= 0} {
        error "standby: lone pull-up current is [format %.4g $current] A, not positive"
    }
    return $current
}

# Figures from the array current of each stored pattern, the lone pull-up's current and the
# periphery's current of each pattern: the worse pattern sets standby and the share.
proc standby::figures {array pullup periphery} {
    variable cells
    set worst [expr {[dict get $array ones] >= [dict get $array zeros] ? "ones" : "zeros"}]
    set figures [dict create]
    foreach pattern {ones zeros} {
        dict set figures ${pattern}_ua [expr {1e6 * [dict get $array $pattern]}]
        dict set figures ${pattern}_pullup_share_pct [expr {100.0 * $cells * $pullup / [dict get $array $pattern]}]
    }
    dict set figures standby_ua [expr {1e6 * [dict get $array $worst]}]
    dict set figures pullup_na [expr {1e9 * $pullup}]
    dict set figures pullup_share_pct [expr {100.0 * $cells * $pullup / [dict get $array $worst]}]
    dict set figures periphery_ua [expr {1e6 * max([dict get $periphery ones], [dict get $periphery zeros])}]
    return $figures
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
