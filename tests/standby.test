package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas standby.tcl]

# A plot as rawfile::read returns it, from name and values pairs
proc plot {args} {
    dict create title test plotname test names [dict keys $args] columns [dict create {*}$args]
}

# An array in standby: every cell holds level, the array's supply delivers supply amperes (read
# negative, as ngspice gives it) and WBL0 carries bitline amperes into the array.
proc standby_plot {level vdd supply bitline {extra {}}} {
    set times {0 1e-9 2e-9 3e-9}
    set columns [list time $times i(varray) [lrepeat 4 [expr {-$supply}]] i(vperiphery) {-1e-6 -1e-6 -1e-6 -1e-6}]
    foreach kind {wbl wblb rbl} {
        for {set column 0} {$column < 16} {incr column} {
            set value [expr {$kind eq "wbl" && $column == 0 ? $bitline : 0.0}]
            lappend columns i(vsense_$kind$column) [lrepeat 4 $value]
        }
    }
    lappend columns i(vsense_drbl) {0 0 0 0}
    foreach {name rail} [standby::core_levels $level] {
        lappend columns v(xarray.$name) [lrepeat 4 [expr {$rail * $vdd}]]
    }
    dict set columns i(vpullup_drain) {5e-10 5e-10 5e-10 5e-10}
    foreach {name values} $extra {
        dict set columns $name $values
    }
    plot {*}$columns
}

test standby-average-window {the average takes only the time after its start} -body {
    standby::average {0 1 2 3 4} {8 8 2 2 2} 2
} -result 2.0

test standby-average-trapezoid {a ramp averages to its middle, not its end} -body {
    standby::average {0 1 2} {0 1 2} 0
} -result 1.0

test standby-average-empty {a start after the last point fails} -body {
    standby::average {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*no time after 3 s*}

test standby-array-sign {supply current is turned positive and bitline current into the array adds to it} -body {
    format %.3g [standby::array_current [standby_plot 1 1.98 2e-7 3e-8] 0]
} -result 2.3e-07

test standby-array-negative {an array that seems to deliver current fails} -body {
    standby::array_current [standby_plot 1 1.98 -2e-7 0] 0
} -returnCodes error -match glob -result {*array current is -2e-07 A, not positive*}

test standby-periphery {the periphery's current is its supply's, turned positive} -body {
    format %.3g [standby::periphery_current [standby_plot 1 1.98 2e-7 0] 0]
} -result 1e-06

test standby-pullup {the lone pull-up's drain current is read as it flows} -body {
    format %.3g [standby::pullup_current [standby_plot 1 1.98 2e-7 0] 0]
} -result 5e-10

test standby-pullup-missing {a rawfile without the lone pull-up fails on that vector} -body {
    set plot [standby_plot 1 1.98 2e-7 0]
    dict unset plot columns i(vpullup_drain)
    standby::pullup_current $plot 0
} -returnCodes error -match glob -result {*no vector i(vpullup_drain)*}

test standby-core-levels {the core's storage nodes: the 16x16 at the pattern, the dummy row a checkerboard, the replica column and cell 1} -body {
    set levels [standby::core_levels 0]
    list [expr {[llength $levels] / 2}] [dict get $levels q_3_4] [dict get $levels qb_3_4] [dict get $levels q_16_1] \
        [dict get $levels q_16_2] [dict get $levels q_5_16] [dict get $levels q_16_16] [dict get $levels qb_16_16]
} -result {578 0 1 1 0 1 1 0}

test standby-states-dummy-lost {a dummy-row cell off its checkerboard fails and is named} -body {
    standby::check_states [standby_plot 1 1.98 2e-7 0 {v(xarray.q_16_3) {0 0 0 0}}] ones 1 1.98 0
} -returnCodes error -match glob -result {storing ones, 1 storage nodes *q_16_3=0.000V*}

test standby-states-held {cells holding their pattern pass} -body {
    standby::check_states [standby_plot 0 1.98 2e-7 0] zeros 0 1.98 0
} -result {}

test standby-states-wrong {cells holding the other pattern fail with the count} -body {
    standby::check_states [standby_plot 1 1.98 2e-7 0] zeros 0 1.98 0
} -returnCodes error -match glob -result {storing zeros, 512 storage nodes are not within 10% of a rail*}

test standby-states-one-cell {one cell at mid-rail inside the window fails and is named} -body {
    standby::check_states [standby_plot 1 1.98 2e-7 0 {v(xarray.q_3_4) {1.98 1.98 0.99 1.98}}] ones 1 1.98 1.5e-9
} -returnCodes error -match glob -result {storing ones, 1 storage nodes *q_3_4=0.990V*}

test standby-states-before-window {a cell that settles before the window opens passes} -body {
    standby::check_states [standby_plot 1 1.98 2e-7 0 {v(xarray.q_3_4) {0.99 1.98 1.98 1.98}}] ones 1 1.98 1.5e-9
} -result {}

test standby-worst-ones {storing ones leaks more: standby and share come from ones} -body {
    set figures [standby::figures {ones 2e-7 zeros 1e-7} 5e-10 {ones 1e-6 zeros 3e-6}]
    lmap name {standby_ua pullup_share_pct ones_pullup_share_pct zeros_pullup_share_pct pullup_na periphery_ua} {
        format %.4g [dict get $figures $name]
    }
} -result {0.2 72.25 72.25 144.5 0.5 3}

test standby-worst-zeros {storing zeros leaks more: standby and share come from zeros} -body {
    set figures [standby::figures {ones 1e-7 zeros 2e-7} 5e-10 {ones 3e-6 zeros 1e-6}]
    lmap name {standby_ua pullup_share_pct periphery_ua} {format %.4g [dict get $figures $name]}
} -result {0.2 72.25 3}

test standby-average-known {a ramp and a step average to their known value} -body {
    list [standby::average {0 1 2 3 4} {0 0 2 2 4} 2] [standby::average {0 2 4} {0 2 4} 1]
} -result {2.5 2.5}

test standby-average-spike {only the window counts, so an early spike does not} -body {
    standby::average {0 1 2 3} {100 1 1 1} 1
} -result 1.0

test standby-average-after-end {a window after the last point fails} -body {
    standby::average {0 1 2} {1 1 1} 2
} -returnCodes error -match glob -result {*no time after*}

test standby-average-garbled {times and values of different lengths fail} -body {
    standby::average {0 1 2} {1 1} 0
} -returnCodes error -match glob -result {*3 times against 2 values*}

test standby-unresolved {a node 11% off its rail is caught, one 9% off is not} -body {
    set times {0 1 2}
    standby::unresolved $times [list \
        [list q_0_0 {0.9 1.62 1.62} 1] \
        [list qb_0_0 {0.9 0.162 0.162} 0] \
        [list q_0_1 {1.8 1.8 1.602} 1] \
        [list qb_0_1 {0 0.198 0} 0]] 1.8 1
} -result {q_0_1=1.602V qb_0_1=0.198V}

test standby-unresolved-garbled {a node with missing points fails} -body {
    standby::unresolved {0 1 2} [list [list q_0_0 {1.8 1.8} 1]] 1.8 0
} -returnCodes error -match glob -result {*q_0_0 has 2 points*}

test standby-worst-order {the larger current is picked in either order} -body {
    list [standby::worst 2.0 ones 3.0 zeros] [standby::worst 3.0 ones 2.0 zeros]
} -result {{zeros 3.0} {ones 3.0}}

cleanupTests
