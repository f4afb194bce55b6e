# Butterfly static noise margin: the largest square nested in each lobe

source [file join [file dirname [file normalize [info script]]] nested.tcl]

namespace eval snm {
    variable root2 [expr {sqrt(2.0)}]
}

# Curve A is QB read against Q forced, curve B is Q read against QB forced, both in volts.
# Returns a dict: snm (the smaller lobe), upper (the lobe holding Q low) and lower (Q high).
# The diagonal measure is exact only while both read curves fall. A spot from Q to QB makes them rise,
# and the lobes are then searched square by square between the crossings of the curves.
proc snm::butterfly {qForcedA qbReadA qReadB qbForcedB} {
    if {[snm::rises $qbReadA] || [snm::rises $qReadB]} {
        return [nested::butterfly $qForcedA $qbReadA $qReadB $qbForcedB]
    }
    return [snm::diagonal $qForcedA $qbReadA $qReadB $qbForcedB]
}

# Does a read curve climb more than the tolerance (volts) above its lowest value so far?
proc snm::rises {values {tolerance 0.001}} {
    set lowest [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "snm: non-numeric value $value"
        }
        if {$value > $lowest + $tolerance} {
            return 1
        }
        set lowest [expr {min($lowest, $value)}]
    }
    return 0
}

# Largest square along the diagonal, for falling curves. Each lobe runs from its state's stable point
# to the next crossing of the curves, so a region past another crossing is never counted.
proc snm::diagonal {qForcedA qbReadA qReadB qbForcedB} {
    set curveA [snm::rotate $qForcedA $qbReadA]
    set curveB [snm::rotate $qReadB $qbForcedB]
    nested::check $qForcedA $qbReadA
    nested::check $qbForcedB $qReadB

    set lowA [tcl::mathfunc::min {*}[dict get $curveA u]]
    set highA [tcl::mathfunc::max {*}[dict get $curveA u]]
    set lowB [tcl::mathfunc::min {*}[dict get $curveB u]]
    set highB [tcl::mathfunc::max {*}[dict get $curveB u]]
    set low [expr {max($lowA, $lowB)}]
    set high [expr {min($highA, $highB)}]
    if {$low >= $high} {
        error "snm: the two curves share no range along the diagonal"
    }

    # Q low: stable point first by Q, lobe towards larger u. Q high: the same in the mirrored plot.
    set points [nested::crossings $qForcedA $qbReadA $qReadB $qbForcedB]
    set upperBounds [nested::bounds $points]
    set mirrored {}
    foreach point [lsort -real -index 1 $points] {
        lappend mirrored [list [lindex $point 1] [lindex $point 0]]
    }
    set lowerBounds [nested::bounds $mirrored]

    set upper 0.0
    if {[llength $upperBounds] == 2} {
        lassign $upperBounds stable trip
        set from [snm::along $stable]
        set to [expr {$trip eq "" ? $high : [snm::along $trip]}]
        set upper [snm::widest $curveA $curveB [expr {max($from, $low)}] [expr {min($to, $high)}]]
    }
    set lower 0.0
    if {[llength $lowerBounds] == 2} {
        # mirrored points: u changes sign
        lassign $lowerBounds stable trip
        set to [expr {-[snm::along $stable]}]
        set from [expr {$trip eq "" ? $low : -[snm::along $trip]}]
        set lower [snm::widest $curveB $curveA [expr {max($from, $low)}] [expr {min($to, $high)}]]
    }

    # diagonal to side
    variable root2
    set upper [expr {$upper / $root2}]
    set lower [expr {$lower / $root2}]
    return [dict create snm [expr {min($upper, $lower)}] upper $upper lower $lower]
}

# u of a point (Q, QB), along the line Q = QB
proc snm::along {point} {
    variable root2
    lassign $point x y
    return [expr {($x - $y) / $root2}]
}

# Widest gap of curve top over curve bottom, across the diagonal, for u from one bound to the other.
# The difference of two piecewise-linear curves peaks at a vertex of one of them or at a bound.
proc snm::widest {top bottom from to} {
    set widest 0.0
    if {$from >= $to} {
        return $widest
    }
    foreach u [lsort -real -unique [concat [dict get $top u] [dict get $bottom u] $from $to]] {
        if {$u < $from || $u > $to} {
            continue
        }
        set gap [expr {[tcl::mathfunc::min {*}[snm::at $top $u]] - [tcl::mathfunc::max {*}[snm::at $bottom $u]]}]
        set widest [expr {max($widest, $gap)}]
    }
    return $widest
}

# Rotates a curve by 45 degrees: u runs along the line Q = QB, v across it.
proc snm::rotate {xs ys} {
    variable root2
    if {[llength $xs] != [llength $ys]} {
        error "snm: a curve has [llength $xs] x values and [llength $ys] y values"
    }
    if {[llength $xs] < 3} {
        error "snm: a curve needs 3 points or more, not [llength $xs]"
    }
    set us {}
    set vs {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "snm: non-numeric point ($x, $y)"
        }
        lappend us [expr {($x - $y) / $root2}]
        lappend vs [expr {($x + $y) / $root2}]
    }
    return [dict create u $us v $vs]
}

# Every v of the curve at u, one for each segment that spans it.
proc snm::at {curve u} {
    set us [dict get $curve u]
    set vs [dict get $curve v]
    set found {}
    set last [expr {[llength $us] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set u0 [lindex $us $index]
        set u1 [lindex $us $index+1]
        if {($u < $u0 && $u < $u1) || ($u > $u0 && $u > $u1)} {
            continue
        }
        set v0 [lindex $vs $index]
        set v1 [lindex $vs $index+1]
        if {$u0 == $u1} {
            lappend found $v0 $v1
        } else {
            lappend found [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
        }
    }
    if {[llength $found] == 0} {
        error "snm: no segment of a curve spans u = $u"
    }
    return $found
}
