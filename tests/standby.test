package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas standby.tcl]

test standby-average-known {a ramp and a step average to their known value} -body {
    list [standby::average {0 1 2 3 4} {0 0 2 2 4} 2] [standby::average {0 2 4} {0 2 4} 1]
} -result {2.5 2.5}

test standby-average-window {only the window counts, so an early spike does not} -body {
    standby::average {0 1 2 3} {100 1 1 1} 1
} -result 1.0

test standby-average-empty {a window after the last point fails} -body {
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
