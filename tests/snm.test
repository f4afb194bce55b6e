package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas rawfile.tcl]
source [file join $here .. meas snm.tcl]

# Ideal inverters: curve A steps at Q = t1, curve B steps at QB = t2, VDD = 1 V.
# The upper lobe is then min(t1, 1 - t2) and the lower one min(1 - t1, t2).
proc steps {t1 t2} {
    snm::butterfly [list 0 $t1 $t1 1] [list 1 1 0 0] [list 1 1 0 0] [list 0 $t2 $t2 1]
}
proc rounded {result} {
    dict map {key value} $result {format %.6f $value}
}

test snm-pwl-square {piecewise-linear inverters with gain 5 hold a 0.4 V square} -body {
    set plots [rawfile::read [file join $here cases butterfly_pwl.raw]]
    set curveA [lindex $plots 0]
    set curveB [lindex $plots 1]
    rounded [snm::butterfly [rawfile::vector $curveA v(q)] [rawfile::vector $curveA v(qb)] \
        [rawfile::vector $curveB v(q)] [rawfile::vector $curveB v(qb)]]
} -result {snm 0.400000 upper 0.400000 lower 0.400000}

test snm-symmetric-steps {ideal inverters at VDD/2 hold VDD/2} -body {
    rounded [steps 0.5 0.5]
} -result {snm 0.500000 upper 0.500000 lower 0.500000}

test snm-lower-lobe-smaller {unequal lobes, the lower one smaller} -body {
    rounded [steps 0.4 0.3]
} -result {snm 0.300000 upper 0.400000 lower 0.300000}

test snm-upper-lobe-smaller {unequal lobes, the upper one smaller} -body {
    rounded [steps 0.6 0.7]
} -result {snm 0.300000 upper 0.300000 lower 0.400000}

test snm-sampled {a densely sampled curve gives the same square as its vertices} -body {
    set qs {}
    set qbs {}
    for {set step 0} {$step <= 100} {incr step} {
        set q [expr {$step / 100.0}]
        lappend qs $q
        lappend qbs [expr {$q < 0.4 ? 1.0 : ($q > 0.6 ? 0.0 : 1.0 - ($q - 0.4) * 5.0)}]
    }
    rounded [snm::butterfly $qs $qbs $qbs $qs]
} -result {snm 0.400000 upper 0.400000 lower 0.400000}

test snm-monostable {a cell with one stable point has no upper lobe} -body {
    # curve A stuck low: QB never rises above 0.2 V
    rounded [snm::butterfly {0 0.5 0.5 1} {0.2 0.2 0 0} {1 1 0 0} {0 0.5 0.5 1}]
} -result {snm 0.000000 upper 0.000000 lower 0.500000}

test snm-short-curve {a curve of two points fails} -body {
    snm::butterfly {0 1} {1 0} {1 1 0} {0 0.5 1}
} -returnCodes error -match glob -result {*3 points*}

test snm-unequal-lengths {a curve with more x than y values fails} -body {
    snm::butterfly {0 0.5 1 1.2} {1 0.5 0} {1 0.5 0} {0 0.5 1}
} -returnCodes error -match glob -result {*4 x values and 3 y values*}

test snm-garbled {a non-numeric point fails} -body {
    snm::butterfly {0 0.5 1} {1 abc 0} {1 0.5 0} {0 0.5 1}
} -returnCodes error -match glob -result {*non-numeric*}

cleanupTests
