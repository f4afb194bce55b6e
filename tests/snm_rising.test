package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas snm.tcl]

# A spot from Q to QB: QB rises with Q at 0.5 V/V, drops at the trip point Q = 0.5, and rises again;
# curve B is the mirror. The crossings are S (4/15, 11/15), M (0.5, 0.5) and their mirror, so the upper
# lobe spans 0.35 V in Q and in QB, and its largest square has a side of 7/30 V, with its corners on
# M's walls and at S. The lobe search works on a 1 mV grid and may fall short by up to two steps.
test snm-rising-curves {a rising read curve: the square stops at the stable point} -body {
    set q {0 0.5 0.5 1}
    set qb {0.6 0.85 0.15 0.4}
    set side [dict get [snm::butterfly $q $qb $qb $q] snm]
    expr {$side <= 7 / 30.0 && $side > 7 / 30.0 - 0.002}
} -result 1

cleanupTests
