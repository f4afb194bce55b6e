package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach name {rawfile snm breakdown nested spotsweep} {
    source [file join $here .. meas $name.tcl]
}

# A plot as rawfile::read_last returns it, from columns given as name-list pairs.
proc plot {columns} {
    dict create title "" plotname "DC transfer characteristic" names [dict keys $columns] columns $columns
}

# Ideal inverters at VDD = 1 V: curve A steps at Q = t1 (QB forced by its mirror at QB = t2).
proc stepCurves {size t1 t2} {
    list [dict create size $size q [list 0 $t1 $t1 1] qb {1 1 0 0}] \
        [dict create size $size q {1 1 0 0} qb [list 0 $t2 $t2 1]]
}

test spotsweep-split {a nested sweep is cut at each new spot size} -body {
    set curves [spotsweep::split [plot {v(q) {0 0.5 1 0 0.5 1} v(qb) {1 0.9 0 1 0.7 0} v(size) {1e-8 1e-8 1e-8 2e-8 2e-8 2e-8}}]]
    list [llength $curves] [dict get [lindex $curves 1] size] [dict get [lindex $curves 1] qb]
} -result {2 2e-8 {1 0.7 0}}

test spotsweep-ragged {curves of unequal length fail} -body {
    spotsweep::split [plot {v(q) {0 0.5 1 0 1} v(qb) {1 0.9 0 1 0} v(size) {1e-8 1e-8 1e-8 2e-8 2e-8}}]
} -returnCodes error -match glob -result {*2 points, not 3*}

test spotsweep-no-size {a plot without the size vector fails} -body {
    spotsweep::split [plot {v(q) {0 0.5 1} v(qb) {1 0.5 0}}]
} -returnCodes error -match glob -result {*no vector v(size)*}

test spotsweep-stops-at-half {margins end at the first size that halves the fresh SNM} -body {
    # square sides 0.5, 0.4, 0.3, 0.2, 0.1 as t1 falls; fresh 0.5, so 0.2 is the first at or below half
    set forcedQ {}
    set forcedQb {}
    foreach size {1 2 3 4 5} t1 {0.5 0.4 0.3 0.2 0.1} {
        lassign [stepCurves $size $t1 0.5] a b
        lappend forcedQ $a
        lappend forcedQb $b
    }
    set sweep [spotsweep::margins $forcedQ $forcedQb 0.5]
    list [dict get $sweep sizes] [lmap margin [dict get $sweep margins] {format %.2f $margin}]
} -result {{1 2 3 4} {0.50 0.40 0.30 0.20}}

test spotsweep-sizes-differ {the two forced sweeps must share their sizes} -body {
    lassign [stepCurves 1e-8 0.5 0.5] a b
    dict set b size 2e-8
    spotsweep::margins [list $a] [list $b] 0.5
} -returnCodes error -match glob -result {*meets K*}

test spotsweep-rises {a climb above the tolerance counts, small wiggles do not} -body {
    list [snm::rises {1.8 1.8 1.2 0.3 0.0}] [snm::rises {1.8 1.7995 1.8 1.2 0.0}] \
        [snm::rises {1.2 1.2004 1.2008 1.2012 0.0}] [snm::rises {0.6 0.85 0.15 0.4}]
} -result {0 0 1 1}

test spotsweep-margin-rising {a rising pair is measured inside its lobe, 7/30 V and not 0.4 V} -body {
    set q {0 0.5 0.5 1}
    set qb {0.6 0.85 0.15 0.4}
    set margin [spotsweep::margin $q $qb $qb $q]
    expr {$margin <= 7 / 30.0 && $margin > 7 / 30.0 - 2 * $nested::pitch}
} -result 1

test spotsweep-margin-falling {a falling pair keeps the diagonal measure exactly} -body {
    format %.6f [spotsweep::margin {0 0.4 0.4 1} {1 1 0 0} {1 1 0 0} {0 0.3 0.3 1}]
} -result 0.300000

test spotsweep-lowest-first {the lowest value wins, listed first} -body {
    spotsweep::lowest {drain 3e-4 psource 2e-4 nsource 4e-5}
} -result nsource

test spotsweep-lowest-last {the lowest value wins, listed last} -body {
    spotsweep::lowest {nsource 4e-5 psource 2e-4 drain 3e-6}
} -result drain

test spotsweep-lowest-garbled {a figure that is not a number fails} -body {
    spotsweep::lowest {drain 3e-4 psource {} nsource 4e-5}
} -returnCodes error -match glob -result {*psource*not a number*}

cleanupTests
