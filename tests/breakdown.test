package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas snm.tcl]
source [file join $here .. meas breakdown.tcl]

# A resistive spot from QB to ground against a pull-up of 10 kOhm, with ideal inverters at VDD/2 and VDD = 1 V.
# QB high falls to VDD / (1 + Rpu G), so the upper lobe is VDD / (1 + Rpu G) - VDD/2 and the SNM halves
# at G = 1 / (3 Rpu): 33.33 uA at VDD.
proc spot_snm {conductance} {
    set high [expr {1.0 / (1.0 + 1e4 * $conductance)}]
    dict get [snm::butterfly {0 0.5 0.5 1} [list $high $high 0 0] {1 1 0 0} {0 0.5 0.5 1}] snm
}

test breakdown-resistive {a resistive spot halves the SNM at 33.3 uA} -body {
    set sizes {}
    set margins {}
    for {set step 0} {$step <= 48} {incr step} {
        set conductance [expr {1e-7 * pow(10.0, $step / 16.0)}]
        lappend sizes $conductance
        lappend margins [spot_snm $conductance]
    }
    set current [breakdown::current [breakdown::halving $sizes $margins [spot_snm 0]] 1.0 1]
    expr {abs($current - 33.333e-6) < 0.5e-6}
} -result 1

test breakdown-power-law {the spot current at VDD is K VDD^5} -body {
    format %.4g [breakdown::current 1e-6 1.62]
} -result 1.116e-05

test breakdown-interpolation {half is found between the bracketing sizes, in log K} -body {
    format %.4g [breakdown::halving {1e-6 1e-5 1e-4} {0.40 0.30 0.10} 0.40]
} -result 3.162e-05

test breakdown-log-midpoint {a crossing midway in SNM lies midway in log K} -body {
    format %.4g [breakdown::halving {1e-6 1e-4} {0.30 0.10} 0.40]
} -result 1e-05

test breakdown-no-fresh-margin {a spot-free SNM that is not positive fails} -body {
    breakdown::halving {1e-6 1e-5} {0.1 0.05} 0.0
} -returnCodes error -match glob -result {*not positive*}

test breakdown-never-halves {a sweep that never reaches half fails} -body {
    breakdown::halving {1e-6 1e-5 1e-4} {0.40 0.35 0.25} 0.40
} -returnCodes error -match glob -result {*never fell to half*}

test breakdown-starts-too-high {a sweep whose first spot already halves fails} -body {
    breakdown::halving {1e-6 1e-5} {0.1 0.05} 0.4
} -returnCodes error -match glob -result {*must start lower*}

test breakdown-falling-sizes {sizes out of order fail} -body {
    breakdown::halving {1e-5 1e-6} {0.3 0.1} 0.4
} -returnCodes error -match glob -result {*must rise*}

cleanupTests
