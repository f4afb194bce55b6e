package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas wordlines.tcl]

# A run of two rows and 10 ns cycles on a 50 ps grid, 1 V supply. CLK is high from 2 to 7 ns of each
# cycle and WLEN from 3 to 7 ns. Each edge takes 0.1 ns, so it crosses half the supply 50 ps after it
# starts. lines is a list of {trace cycle rise fall}: the trace is high from rise to fall (ns into
# the cycle), rising from rise and falling to 0 at fall. A line that falls at 7.2 ns is below 10% at
# 7.19 ns, 0.24 ns after WLEN's half-supply point. The register and the predecoded line toggle at
# CLK + registerDelay and + predecodeDelay.
proc run {cycles lines {registerDelay 0.4} {predecodeDelay 0.6}} {
    set times {}
    set count [expr {[llength $cycles] * 200 + 1}]
    for {set point 0} {$point < $count} {incr point} {
        lappend times [expr {$point * 50e-12}]
    }
    set pulses [dict create v(clk) {} v(wlen) {} v(wwl0) {} v(wwl1) {} v(rwl0) {} v(rwl1) {} v(a0_q) {} v(xdec.pa0) {}]
    for {set k 0} {$k < [llength $cycles]} {incr k} {
        dict lappend pulses v(clk) [list $k 2 7]
        dict lappend pulses v(wlen) [list $k 3 7]
        if {$k % 2 == 0} {
            dict lappend pulses v(a0_q) [list $k [expr {2 + $registerDelay}] 12]
            dict lappend pulses v(xdec.pa0) [list $k [expr {2 + $predecodeDelay}] 12]
        }
    }
    foreach line $lines {
        lassign $line name k rise fall
        dict lappend pulses $name [list $k $rise $fall]
    }
    set traces [dict create time $times v(vdd) [lrepeat $count 1.0]]
    dict for {name edges} $pulses {
        set values {}
        foreach t $times {
            set level 0.0
            foreach edge $edges {
                lassign $edge k rise fall
                set rise [expr {($k * 10 + $rise) * 1e-9}]
                set fall [expr {($k * 10 + $fall) * 1e-9}]
                set level [expr {max($level, min(1.0, max(0.0, min($t - $rise, $fall - $t) / 0.1e-9)))}]
            }
            lappend values $level
        }
        dict set traces $name $values
    }
    return $traces
}

proc check {traces cycles} {
    set result [wordlines::check $traces $cycles 10e-9 2 {v(a0_q)} {v(xdec.pa0)}]
    foreach key {line_on line_off clock_to_register predecode} {
        dict set result $key [format %.3f [expr {[dict get $result $key] * 1e9}]]
    }
    return $result
}

# write row 0, then read row 1
set cycles {{1 0 0} {0 1 1}}

test decoder-clean {the addressed lines alone, with their delays} -body {
    check [run $cycles {{v(wwl0) 0 3.3 7.2} {v(rwl1) 1 3.2 7.1}}] $cycles
} -result {errors 0 messages {} line_on 0.300 line_off 0.240 clock_to_register 0.400 predecode 0.600}

test decoder-slow-read {the slower of a write and a read line, the read slower} -body {
    set result [check [run $cycles {{v(wwl0) 0 3.2 7.1} {v(rwl1) 1 3.3 7.2}}] $cycles]
    list [dict get $result line_on] [dict get $result line_off]
} -result {0.300 0.240}

test decoder-wrong-row {a read that raises row 0 instead of row 1} -body {
    dict get [check [run $cycles {{v(wwl0) 0 3.3 7.2} {v(rwl0) 1 3.2 7.1}}] $cycles] messages
} -result {{cycle 1: v(rwl0) is 1.000 V, expected low} {cycle 1: v(rwl1) is 0.000 V, expected high} {cycle 1: v(rwl0) is not addressed and reached 1.000 V} {cycle 1: v(rwl1) edge missing}}

test decoder-unaddressed-glitch {a line that is not addressed pulses just after WLEN falls} -body {
    set result [check [run $cycles {{v(wwl0) 0 3.3 7.2} {v(wwl1) 0 7.5 7.8} {v(rwl1) 1 3.2 7.1}}] $cycles]
    list [dict get $result errors] [dict get $result messages]
} -result {1 {{cycle 0: v(wwl1) is not addressed and reached 1.000 V}}}

test decoder-late-fall {a wordline that stays on 1.5 ns after WLEN falls} -body {
    set result [check [run $cycles {{v(wwl0) 0 3.3 8.5} {v(rwl1) 1 3.2 7.1}}] $cycles]
    list [dict get $result errors] [dict get $result messages]
} -result {1 {{glitch: a wordline above 10% with WLEN low at 8.050 ns}}}

test decoder-missing-trace {a run without one wordline fails} -body {
    set traces [run $cycles {{v(wwl0) 0 3.3 7.2} {v(rwl1) 1 3.2 7.1}}]
    check [dict remove $traces v(rwl1)] $cycles
} -returnCodes error -result {wordlines: trace v(rwl1) missing from the run}

test decoder-short-run {a run that stops inside its last cycle fails} -body {
    check [run {{1 0 0}} {{v(wwl0) 0 3.3 7.2}}] $cycles
} -returnCodes error -result {wordlines: the run ends before its last cycle}

cleanupTests
