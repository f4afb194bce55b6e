package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas rawfile.tcl]
source [file join $here .. meas snm.tcl]
source [file join $here .. meas nested.tcl]

# Ideal inverters: curve A steps at Q = t1, curve B steps at QB = t2, VDD = 1 V.
proc steps {t1 t2} {
    nested::butterfly [list 0 $t1 $t1 1] [list 1 1 0 0] [list 1 1 0 0] [list 0 $t2 $t2 1]
}

# Within two pitches below the exact side, since the search rounds the square down to its grid.
proc near {result expected} {
    set errors {}
    foreach key {snm upper lower} value $expected {
        set found [dict get $result $key]
        if {$found > $value + 1e-9 || $found < $value - 2 * $nested::pitch} {
            lappend errors "$key $found, not $value"
        }
    }
    return $errors
}

# A spot from Q to QB: QB rises with Q at 0.5 V/V, drops at the trip point Q = 0.5, and rises again;
# curve B is the mirror. The lobe from S (4/15, 11/15) to M (0.5, 0.5) holds a square of 7/30 with
# its corners on M's walls and at S.
set risingQ {0 0.5 0.5 1}
set risingQb {0.6 0.85 0.15 0.4}

test nested-pwl-square {piecewise-linear inverters with gain 5 hold a 0.4 V square} -body {
    set plots [rawfile::read [file join $here cases butterfly_pwl.raw]]
    set curveA [lindex $plots 0]
    set curveB [lindex $plots 1]
    near [nested::butterfly [rawfile::vector $curveA v(q)] [rawfile::vector $curveA v(qb)] \
        [rawfile::vector $curveB v(q)] [rawfile::vector $curveB v(qb)]] {0.4 0.4 0.4}
} -result {}

test nested-lower-lobe-smaller {unequal lobes, the lower one smaller} -body {
    near [steps 0.4 0.3] {0.3 0.4 0.3}
} -result {}

test nested-upper-lobe-smaller {unequal lobes, the upper one smaller} -body {
    near [steps 0.6 0.7] {0.3 0.3 0.4}
} -result {}

test nested-sampled {a smooth, densely sampled pair agrees with the diagonal measure to a pitch} -body {
    set qs {}
    set qbs {}
    for {set step 0} {$step <= 200} {incr step} {
        set q [expr {1.8 * $step / 200.0}]
        lappend qs $q
        lappend qbs [expr {1.8 / (1.0 + exp(12.0 * ($q - 0.85)))}]
    }
    set reference [dict get [snm::butterfly $qs $qbs $qbs $qs] snm]
    set found [dict get [nested::butterfly $qs $qbs $qbs $qs] snm]
    expr {$found <= $reference + 1e-9 && $found > $reference - $nested::pitch}
} -result 1

test nested-rising {a rising read curve: the square stops at the stable point} -body {
    near [nested::butterfly $risingQ $risingQb $risingQb $risingQ] [list [expr {7 / 30.0}] [expr {7 / 30.0}] [expr {7 / 30.0}]]
} -result {}

test nested-monostable {one crossing leaves no lobe} -body {
    dict get [nested::butterfly {0 0.5 0.5 1} {0.2 0.2 0 0} {1 1 0 0} {0 0.5 0.5 1}] snm
} -result 0.0

test nested-short-curve {a curve of two points fails} -body {
    nested::butterfly {0 1} {1 0} {1 1 0} {0 0.5 1}
} -returnCodes error -match glob -result {*3 points*}

test nested-garbled {a non-numeric point fails} -body {
    nested::butterfly {0 0.5 1} {1 abc 0} {1 0.5 0} {0 0.5 1}
} -returnCodes error -match glob -result {*non-numeric*}

test nested-forced-falls {a forced node that falls fails} -body {
    nested::butterfly {0 0.6 0.5 1} {1 0.5 0.4 0} {1 0.5 0.4 0} {0 0.5 0.6 1}
} -returnCodes error -match glob -result {*falls*}

# Each square must lie inside its lobe's box and have the lobe's side, within two pitches.
proc inside {square xLow xHigh yLow yHigh side} {
    lassign $square x y found
    set slack [expr {2 * $nested::pitch + 1e-9}]
    if {abs($found - $side) > $slack} {
        return "side $found, not $side"
    }
    if {$x < $xLow - $slack || $x + $found > $xHigh + $slack || $y < $yLow - $slack || $y + $found > $yHigh + $slack} {
        return "square $square outside Q $xLow..$xHigh, QB $yLow..$yHigh"
    }
    return ok
}

test nested-squares-unequal {each square sits in its own lobe, lower lobe smaller} -body {
    set squares [nested::squares {0 0.4 0.4 1} {1 1 0 0} {1 1 0 0} {0 0.3 0.3 1}]
    list [inside [dict get $squares upper] 0 0.4 0.3 1 0.4] [inside [dict get $squares lower] 0.4 1 0 0.3 0.3]
} -result {ok ok}

test nested-squares-unequal-swapped {each square sits in its own lobe, upper lobe smaller} -body {
    set squares [nested::squares {0 0.3 0.3 1} {1 1 0 0} {1 1 0 0} {0 0.4 0.4 1}]
    list [inside [dict get $squares upper] 0 0.3 0.4 1 0.3] [inside [dict get $squares lower] 0.3 1 0 0.4 0.4]
} -result {ok ok}

test nested-squares-rising {a rising curve pins the square between the stable point and the trip point} -body {
    set upper [dict get [nested::squares $risingQ $risingQb $risingQb $risingQ] upper]
    inside $upper [expr {4 / 15.0}] 0.5 0.5 [expr {11 / 15.0}] [expr {7 / 30.0}]
} -result ok

test nested-squares-lost-state {a lost state has no square} -body {
    dict get [nested::squares {0 0.5 0.5 1} {0.2 0.2 0 0} {1 1 0 0} {0 0.5 0.5 1}] upper
} -result {}

cleanupTests
