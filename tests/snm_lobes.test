package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas snm.tcl]

proc rounded {result} {
    dict map {key value} $result {format %.4f $value}
}

# Both measures, the diagonal one rounded and the nested search within two pitches below it.
proc both {qForcedA qbReadA qReadB qbForcedB} {
    set diagonal [snm::butterfly $qForcedA $qbReadA $qReadB $qbForcedB]
    set search [nested::butterfly $qForcedA $qbReadA $qReadB $qbForcedB]
    foreach key {snm upper lower} {
        set expected [dict get $diagonal $key]
        set found [dict get $search $key]
        if {$found > $expected + 1e-9 || $found < $expected - 2 * $nested::pitch} {
            return "nested $key $found against $expected"
        }
    }
    rounded $diagonal
}

# Inverters of gain 0.5 cross once, at Q = QB = 0.5: no state holds, however wide the gap past it.
test lobes-single-crossing {one crossing on Q = QB leaves no lobe} -body {
    both {0 0.5 1} {0.75 0.5 0.25} {0.75 0.5 0.25} {0 0.5 1}
} -result {snm 0.0000 upper 0.0000 lower 0.0000}

# Curves that stop 0.3 V short of each rail, gain 4: the stable points are (0.3, 0.7) and its mirror,
# and the lobe holds a square of 0.15 V. Past the stable point the curves part again, by 0.3 V.
test lobes-off-rails {a small lobe with both curves off the rails stops at its stable point} -body {
    both {0 0.45 0.55 1} {0.7 0.7 0.3 0.3} {0.7 0.7 0.3 0.3} {0 0.45 0.55 1}
} -result {snm 0.1500 upper 0.1500 lower 0.1500}

# Steep near the rails, flat in the middle: crossings at (0, 1), (0.114, 0.886), a third stable point
# at (0.5, 0.5), and their mirrors. Each rail state's lobe holds 0.1 V; the middle lobes hold about
# 0.25 V and belong to the middle state.
set fiveQ {0 0.1 0.15 0.85 0.9 1}
set fiveQb {1 1 0.6 0.4 0 0}
test lobes-five-crossings {five crossings: each state's own lobe, not the middle ones} -body {
    both $fiveQ $fiveQb $fiveQb $fiveQ
} -result {snm 0.1000 upper 0.1000 lower 0.1000}

# The same cell with curve A unable to hold QB above 0.62 V: the crossings near (0, 1) are gone, the
# first one left is the middle point, and the Q-low state no longer exists.
set weakQ {0 0.15 0.85 0.9 1}
set weakQb {0.62 0.6 0.4 0 0}
test lobes-lost-low-state {a lost Q-low state reads 0, the Q-high lobe stays} -body {
    both $weakQ $weakQb $fiveQb $fiveQ
} -result {snm 0.0000 upper 0.0000 lower 0.1000}

test lobes-lost-high-state {the mirror: a lost Q-high state reads 0, the Q-low lobe stays} -body {
    both $fiveQ $fiveQb $weakQb $weakQ
} -result {snm 0.0000 upper 0.1000 lower 0.0000}

# Curve A ends at (1, 1e-8) and curve B rises from (1 + 1e-12, 0): the Q-high stable point sits on
# the last forced point, a hair outside B's first segment. It must still count as a crossing.
test lobes-stable-point-at-rail {a stable point on a curve's last point, off by rounding} -body {
    both {0 0.45 0.55 0.9 1} {1 1 0 1e-8 1e-8} {1.000000000001 1.000000000001 0 0} {0 0.45 0.55 1}
} -result {snm 0.4500 upper 0.4500 lower 0.4500}

cleanupTests
