package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas macro.tcl]
source [file join $root scripts macro_pattern.tcl]

set vdd 1.8

# idle, write 0x00F0 to word 1, read it, idle, read 0x0F00 from word 2
set cycles {{idle 0 0} {write 1 0x00F0} {read 1 0x00F0} {idle 0 0} {read 2 0x0F00}}
set times {}
for {set step 0} {$step <= 550} {incr step} {
    lappend times [expr {$step * 1e-10}]
}

# A Q trace that starts at level and takes each {time level} change with a 100 ps edge
proc waveform {level changes} {
    global times vdd
    set values {}
    foreach time $times {
        set value [expr {$level * $vdd}]
        foreach {at next} $changes {
            if {$time >= $at + 1e-10} {
                set value [expr {$next * $vdd}]
            } elseif {$time > $at} {
                set value [expr {$value + ($next * $vdd - $value) * ($time - $at) / 1e-10}]
            }
        }
        lappend values $value
    }
    return $values
}

# The sixteen Q traces of a clean run: each read's word appears 1.5 ns after its clock edge.
# Changes for one bit replace that bit's clean trace.
proc outputs {args} {
    set first [expr {[pattern::edge 2] + 1.5e-9}]
    set second [expr {[pattern::edge 4] + 1.5e-9}]
    set traces {}
    for {set bit 0} {$bit < 16} {incr bit} {
        set one [expr {(0x00F0 >> $bit) & 1}]
        set two [expr {(0x0F00 >> $bit) & 1}]
        set traces [linsert $traces end [waveform 0 [list $first $one $second $two]]]
    }
    foreach {bit changes} $args {
        lset traces $bit [waveform 0 $changes]
    }
    return $traces
}

proc check {outputs} {
    global times cycles vdd
    set result [macro::errors $times $outputs $cycles $vdd]
    list [dict get $result reads] [dict get $result read_errors] [dict get $result hold_errors] [dict get $result failures]
}

# stored-state lines as ngspice prints them, every cell holding 1 on Q
proc state_log {{replace {}}} {
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            lappend lines "cell_q_${row}_$column        =  1.800000e+00" "cell_qb_${row}_$column       =  1.700000e-06"
        }
    }
    foreach {name value} $replace {
        set index [lsearch -glob $lines "$name *"]
        lset lines $index "$name = $value"
    }
    join $lines \n
}

test macro-clean {a clean run has two reads and no errors} -body {
    check [outputs]
} -result {2 0 0 {}}

test macro-read-one-as-zero {a 1 read back as 0 is a read error, and a hold error in the idle cycle after it} -body {
    check [outputs 5 [list [expr {[pattern::edge 4] + 1.5e-9}] 0]]
} -result {2 1 1 {{2 5 {reads 0, not 1}} {3 5 {leaves 1 in a idle cycle}}}}

test macro-read-zero-as-one {a 0 read back as 1 is a read error, and a hold error in the idle cycle after it} -body {
    check [outputs 9 [list [expr {[pattern::edge 2] + 1.5e-9}] 1 [expr {[pattern::edge 4] + 1.5e-9}] 1]]
} -result {2 1 1 {{2 9 {reads 1, not 0}} {3 9 {leaves 0 in a idle cycle}}}}

test macro-read-glitch {Q that settles right after a second crossing still counts an error} -body {
    set edge [pattern::edge 2]
    check [outputs 4 [list [expr {$edge + 1.5e-9}] 1 [expr {$edge + 3e-9}] 0 [expr {$edge + 4e-9}] 1 [expr {[pattern::edge 4] + 1.5e-9}] 0]]
} -result {2 1 0 {{2 4 {crosses VDD/2 3 times}}}}

test macro-read-late {Q that takes its word only after the next edge fails the read and the idle cycle after it} -body {
    check [outputs 6 [list [expr {[pattern::edge 3] + 1.5e-9}] 1 [expr {[pattern::edge 4] + 1.5e-9}] 0]]
} -result {2 1 1 {{2 6 {reads 0, not 1}} {3 6 {leaves 1 in a idle cycle}}}}

test macro-hold-idle {Q that changes in an idle cycle after a read is a hold error} -body {
    check [outputs 7 [list [expr {[pattern::edge 2] + 1.5e-9}] 1 [expr {[pattern::edge 3] + 2e-9}] 0 [expr {[pattern::edge 4] + 1.5e-9}] 0]]
} -result {2 0 1 {{3 7 {leaves 1 in a idle cycle}}}}

test macro-hold-before-read {Q is free before the first read} -body {
    check [outputs 12 [list [expr {[pattern::edge 1] + 2e-9}] 1 [expr {[pattern::edge 1] + 4e-9}] 0 [expr {[pattern::edge 4] + 1.5e-9}] 0]]
} -result {2 0 0 {}}

test macro-hold-droop {a droop of 0.25 V in a hold is an error, 0.15 V is not} -body {
    set edge [pattern::edge 3]
    set big [outputs 0 [list [expr {$edge + 2e-9}] [expr {0.25 / 1.8}] [expr {$edge + 3e-9}] 0]]
    set small [outputs 0 [list [expr {$edge + 2e-9}] [expr {0.15 / 1.8}] [expr {$edge + 3e-9}] 0]]
    list [lrange [check $big] 1 2] [lrange [check $small] 1 2]
} -result {{0 1} {0 0}}

test macro-unresolved {Q at mid-rail at the end of a read fails the run} -body {
    check [outputs 3 [list [expr {[pattern::edge 4] + 1.5e-9}] 0.5]]
} -returnCodes error -result {Q3 is 0.900 V at the end of read cycle 4, not resolved}

test macro-write-cycle {Q that changes in a write cycle after a read is a hold error there and in the idle cycle} -body {
    set cycles {{idle 0 0} {read 1 0x0000} {write 1 0x0001} {idle 0 0} {read 1 0x0001}}
    set traces [outputs]
    lset traces 0 [waveform 0 [list [expr {[pattern::edge 2] + 2e-9}] 1]]
    for {set bit 1} {$bit < 16} {incr bit} {
        lset traces $bit [waveform 0 {}]
    }
    check $traces
} -cleanup {
    set cycles {{idle 0 0} {write 1 0x00F0} {read 1 0x00F0} {idle 0 0} {read 2 0x0F00}}
} -result {2 0 2 {{2 0 {leaves 0 in a write cycle}} {3 0 {leaves 0 in a idle cycle}}}}

test macro-states-good {512 stored states within 10% of their rails pass} -body {
    dict size [macro::states [state_log] 1.8 512]
} -result 512

test macro-states-repeated {a measure printed twice counts once} -body {
    dict size [macro::states "[state_log]\ncell_q_0_0 = 1.8" 1.8 512]
} -result 512

test macro-states-mid-rail {a cell at mid-rail fails with its name} -body {
    macro::states [state_log {cell_qb_4_9 0.9}] 1.8 512
} -returnCodes error -result {cell_qb_4_9 is 0.900 V before the first clock edge, not within 10% of a rail}

test macro-states-near-rail {a cell 0.15 V from its rail passes, 0.25 V does not} -body {
    list [dict size [macro::states [state_log {cell_q_2_2 1.65}] 1.8 512]] \
        [catch {macro::states [state_log {cell_q_2_2 1.55}] 1.8 512}]
} -result {512 1}

test macro-states-garbled {a garbled measure fails with its name} -body {
    macro::states [state_log {cell_q_1_1 1.8x0}] 1.8 512
} -returnCodes error -result {cell_q_1_1 is '1.8x0', not a voltage}

test macro-states-missing {a missing measure fails with the count} -body {
    macro::states [regsub -line {^cell_q_15_15 .*$} [state_log] {}] 1.8 512
} -returnCodes error -result {found 511 of 512 stored-state measures in run.log}

test macro-level {a level between two samples is interpolated} -body {
    macro::level {0 1 2} {0.0 1.0 3.0} 1.5
} -result 2.0

cleanupTests
