# Breakdown spot sweeps: butterfly curves at each spot size, and the current that halves the SNM

namespace eval spotsweep {}

# A nested DC plot, forcing source inside and spot size outside, cut into one curve per size.
# Returns a list of dicts with size, q and qb, in the order of the sweep.
proc spotsweep::split {plot} {
    set sizes [rawfile::vector $plot v(size)]
    set qs [rawfile::vector $plot v(q)]
    set qbs [rawfile::vector $plot v(qb)]

    set curves {}
    set current ""
    foreach size $sizes q $qs qb $qbs {
        if {$current eq "" || $size != [dict get $current size]} {
            if {$current ne ""} {
                lappend curves $current
            }
            set current [dict create size $size q {} qb {}]
        }
        dict lappend current q $q
        dict lappend current qb $qb
    }
    lappend curves $current

    set length [llength [dict get [lindex $curves 0] q]]
    foreach curve $curves {
        if {[llength [dict get $curve q]] != $length} {
            error "spotsweep: the curve at K = [dict get $curve size] has [llength [dict get $curve q]] points, not $length"
        }
    }
    return $curves
}

# SNM at each spot size from the curves with Q forced and with QB forced, up to the first size that
# halves fresh. Sizes past that point cannot move the halving size, so they are left out.
# Returns a dict with sizes and margins.
proc spotsweep::margins {forcedQ forcedQb fresh} {
    if {[llength $forcedQ] != [llength $forcedQb]} {
        error "spotsweep: [llength $forcedQ] sizes with Q forced against [llength $forcedQb] with QB forced"
    }
    set sizes {}
    set margins {}
    foreach curveA $forcedQ curveB $forcedQb {
        set size [dict get $curveA size]
        if {abs($size - [dict get $curveB size]) > 1e-9 * abs($size)} {
            error "spotsweep: K = $size with Q forced meets K = [dict get $curveB size] with QB forced"
        }
        set margin [spotsweep::margin [dict get $curveA q] [dict get $curveA qb] [dict get $curveB q] [dict get $curveB qb]]
        lappend sizes $size
        lappend margins $margin
        if {$margin <= $fresh / 2.0} {
            break
        }
    }
    return [dict create sizes $sizes margins $margins]
}

# SNM of one butterfly, in volts
proc spotsweep::margin {qForcedA qbReadA qReadB qbForcedB} {
    return [dict get [snm::butterfly $qForcedA $qbReadA $qReadB $qbForcedB] snm]
}

# Spot current at VDD, in amperes, that halves fresh, from the two rawfiles of one placement.
proc spotsweep::halving_current {pathQ pathQb fresh vdd} {
    set forcedQ [spotsweep::split [rawfile::read_last $pathQ]]
    set forcedQb [spotsweep::split [rawfile::read_last $pathQb]]
    set sweep [spotsweep::margins $forcedQ $forcedQb $fresh]
    set size [breakdown::halving [dict get $sweep sizes] [dict get $sweep margins] $fresh]
    return [breakdown::current $size $vdd]
}

# The key of the lowest value in a dict; the first listed wins a tie.
proc spotsweep::lowest {figures} {
    set worst ""
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "spotsweep: $name is '$value', not a number"
        }
        if {$worst eq "" || $value < [dict get $figures $worst]} {
            set worst $name
        }
    }
    if {$worst eq ""} {
        error "spotsweep: no figures to compare"
    }
    return $worst
}
