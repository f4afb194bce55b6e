package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas model.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a ramp from 0 to 1.8 V over 1 ns and back down over the next, 101 samples each way
set ramp_times {}
set ramp_volts {}
for {set i 0} {$i <= 200} {incr i} {
    lappend ramp_times [expr {$i * 1e-11}]
    lappend ramp_volts [expr {$i <= 100 ? 0.018 * $i : 0.018 * (200 - $i)}]
}

test model-crossing-rise {rising crossing of a ramp, interpolated between samples} -body {
    near [model::crossing $ramp_times $ramp_volts 0.45 rise] 0.25e-9 1e-6
} -result 1

test model-crossing-fall {falling crossing on the way back, not the rising one} -body {
    near [model::crossing $ramp_times $ramp_volts 0.45 fall] 1.75e-9 1e-6
} -result 1

test model-crossing-from {either way, the first crossing after a given time} -body {
    near [model::crossing $ramp_times $ramp_volts 0.9 either 0.6e-9] 1.5e-9 1e-6
} -result 1

test model-crossing-none {a level the signal never reaches fails} -body {
    model::crossing $ramp_times $ramp_volts 2.0 rise
} -returnCodes error -result {model: no rise crossing of 2.0 after -1e300}

test model-crossing-direction {a direction other than rise, fall or either fails} -body {
    model::crossing $ramp_times $ramp_volts 0.9 up
} -returnCodes error -match glob -result {*must be rise, fall or either, not up}

test model-at {value between samples} -body {
    near [model::at $ramp_times $ramp_volts 0.255e-9] 0.459 1e-6
} -result 1

test model-at-outside {a time outside the run fails} -body {
    model::at $ramp_times $ramp_volts 3e-9
} -returnCodes error -match glob -result {*outside the run}

# inverter curve out = 1.8 - 3 (in - 0.6), clipped to the rails: it crosses its input at 0.9 V
proc inverter {} {
    set ins {}
    set outs {}
    for {set i 0} {$i <= 180} {incr i} {
        set in [expr {0.01 * $i}]
        lappend ins $in
        lappend outs [expr {min(1.8, max(0.0, 1.8 - 3.0 * ($in - 0.6)))}]
    }
    list $ins $outs
}

test model-trip {sense trip where the output crosses the input} -body {
    lassign [inverter] ins outs
    near [model::trip $ins $outs] 0.9 1e-6
} -result 1

test model-trip-sweep-down {the same trip from a sweep run downwards} -body {
    lassign [inverter] ins outs
    near [model::trip [lreverse $ins] [lreverse $outs]] 0.9 1e-6
} -result 1

test model-trip-none {an output that never crosses its input fails} -body {
    lassign [inverter] ins outs
    model::trip $ins [lmap v $outs {expr {$v + 2.0}}]
} -returnCodes error -result {model: the sense output crosses its input 0 times in the sweep, not once}

# I = 100 uA/V times V from 0.5 to 1.5 V: the harmonic mean is 100 uA / ln 3 = 91.02 uA,
# where the plain mean would be 100 uA
proc linear_current {} {
    set volts {}
    set currents {}
    for {set i 0} {$i <= 200} {incr i} {
        set v [expr {0.01 * $i}]
        lappend volts $v
        lappend currents [expr {1e-4 * $v}]
    }
    list $volts $currents
}

test model-read-current {effective current over the swing is the harmonic mean} -body {
    lassign [linear_current] volts currents
    near [model::read_current $volts $currents 0.5 1.5] [expr {1e-4 / log(3)}] 1e-3
} -result 1

test model-read-current-constant {a constant current is itself} -body {
    near [model::read_current {0 0.9 1.8} {8e-5 8e-5 8e-5} 0.7 1.8] 8e-5 1e-9
} -result 1

test model-read-current-sign {a current flowing out of the column fails} -body {
    lassign [linear_current] volts currents
    model::read_current $volts [lmap i $currents {expr {-$i}}] 0.5 1.5
} -returnCodes error -match glob -result {model: the read current is not positive at *}

test model-read-current-swing {a swing whose ends are swapped fails} -body {
    lassign [linear_current] volts currents
    model::read_current $volts $currents 1.5 0.5
} -returnCodes error -result {model: read current swing from 0.5 V down to 1.5 V is empty}

# 20 fF forced down at 9 V/ns, with a keeper pulling 5 uA out above 0.9 V and the leakage
# of the column drawing 1 uA in
proc forced_ramp {} {
    set dcVolts {}
    set dcCurrents {}
    for {set i 0} {$i <= 180} {incr i} {
        set v [expr {0.01 * $i}]
        lappend dcVolts $v
        lappend dcCurrents [expr {$v > 0.9 ? -4e-6 : 1e-6}]
    }
    set times {}
    set volts {}
    set currents {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 1e-12}]
        set v [expr {$t < 50e-12 ? 1.8 : max(0.0, 1.8 - 9e9 * ($t - 50e-12))}]
        set slope [expr {$t < 50e-12 || $v <= 0.0 ? 0.0 : -9e9}]
        lappend times $t
        lappend volts $v
        lappend currents [expr {20e-15 * $slope + ($v > 0.9 ? -4e-6 : 1e-6)}]
    }
    list $times $volts $currents $dcVolts $dcCurrents
}

test model-capacitance {bitline capacitance from a forced ramp, less the DC current} -body {
    lassign [forced_ramp] times volts currents dcVolts dcCurrents
    near [model::capacitance $times $volts $currents $dcVolts $dcCurrents 0.8 1.8] 20e-15 0.01
} -result 1

test model-capacitance-sign {a current taken with the wrong sign fails} -body {
    lassign [forced_ramp] times volts currents dcVolts dcCurrents
    model::capacitance $times $volts [lmap i $currents {expr {-$i}}] $dcVolts [lmap i $dcCurrents {expr {-$i}}] 0.8 1.8
} -returnCodes error -match glob -result {model: the bitline capacitance comes out at -*}

# stack current as its wordline rises: a step 30 ps after the wordline's 50% point, and a ramp
# over 100 ps from it, each settling at 200 uA by the end of a 1 ns run
proc stack_current {shape} {
    set times {}
    set currents {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        if {$shape eq "step"} {
            lappend currents [expr {$t >= 130e-12 ? 2e-4 : 0.0}]
        } else {
            lappend currents [expr {2e-4 * min(1.0, max(0.0, ($t - 100e-12) / 100e-12))}]
        }
    }
    list $times $currents
}

test model-lag-step {a current that starts late by 30 ps lags by 30 ps} -body {
    lassign [stack_current step] times currents
    near [model::lag $times $currents 100e-12] 30e-12 0.02
} -result 1

test model-lag-ramp {a current that ramps over 100 ps lags by half of it} -body {
    lassign [stack_current ramp] times currents
    near [model::lag $times $currents 100e-12] 50e-12 0.01
} -result 1

test model-lag-none {a current that never flows fails} -body {
    lassign [stack_current ramp] times currents
    model::lag $times [lmap i $currents {expr {-$i}}] 100e-12
} -returnCodes error -result {model: the stack current ends at -0.0002 A, not positive}

test model-bound {least offset above which every register captures} -body {
    model::bound {0.4 0.3 0.2 0.1 0.0} {1 1 1 0 0}
} -result 0.2

test model-bound-order {the same bound from offsets in the other order} -body {
    model::bound {0.0 0.1 0.2 0.3 0.4} {0 0 1 1 1}
} -result 0.2

test model-bound-gap {a capture that passes below a failure does not count} -body {
    model::bound {0.4 0.3 0.2 0.1 0.0} {1 1 0 1 1}
} -result 0.3

test model-bound-none {no capture at the largest offset fails} -body {
    model::bound {0.4 0.3 0.2} {0 1 1}
} -returnCodes error -result {model: no register captures at the largest offset, 0.4 s}

test model-bound-all {captures down to the smallest offset leave the bound unknown} -body {
    model::bound {0.4 0.3 0.2} {1 1 1}
} -returnCodes error -result {model: every register captures down to the smallest offset, 0.2 s}

test model-ic-levels {state levels from a deck's .ic lines for a read of 1} -body {
    set handle [open [file join $cases model_states.sp]]
    set deck [read $handle]
    close $handle
    model::ic_levels $deck 1 1.8
} -result {xdut.xarray.q_15_0 0.0 xdut.xarray.qb_15_0 1.8 q0 1.8 xdut.xarray.q_0_15 1.8 xdut.xarray.qb_0_15 0}

test model-ic-levels-zero {the same lines for a read of 0} -body {
    set handle [open [file join $cases model_states.sp]]
    set deck [read $handle]
    close $handle
    model::ic_levels $deck 0 1.62
} -result {xdut.xarray.q_15_0 1.62 xdut.xarray.qb_15_0 0.0 q0 0.0 xdut.xarray.q_0_15 1.62 xdut.xarray.qb_0_15 0}

test model-ic-garbled {an .ic line that is not node = value fails} -body {
    model::ic_levels ".ic v(q)=={vdd}" 1 1.8
} -returnCodes error -result {model: cannot read the .ic line: .ic v(q)=={vdd}}

test model-ic-unknown {an .ic value with another parameter fails} -body {
    model::ic_levels ".ic v(q)={tstate*vdd}" 1 1.8
} -returnCodes error -result {model: cannot evaluate the .ic value tstate*vdd in: .ic v(q)={tstate*vdd}}

test model-ic-none {a deck with no state fails} -body {
    model::ic_levels "Vdd vdd 0 1.8\n.end" 1 1.8
} -returnCodes error -result {model: the deck sets no state with .ic}

test model-table {table text in the given order, with its header} -body {
    model::table "generated\nunits" {vdd_v trip_v} [dict create trip_v 0.9215 vdd_v 1.8]
} -result "# generated\n# units\nvdd_v 1.8\ntrip_v 0.9215\n"

test model-table-missing {a parameter with no figure fails} -body {
    model::table "generated" {vdd_v hold_ns} [dict create vdd_v 1.8]
} -returnCodes error -result {model: no figure for hold_ns}

test model-table-garbled {a figure that is not a number fails} -body {
    model::table "generated" {vdd_v} [dict create vdd_v 1.8V]
} -returnCodes error -result {model: vdd_v is not a number: 1.8V}

test model-figures {figures from a log, other lines skipped} -body {
    model::figures "Warning: x\nflip_ns = 0.172\nflip_q1_ns = 1e-1\nname = text\n"
} -result {flip_ns 0.172 flip_q1_ns 1e-1}

test model-error {error against the transistors, in percent} -body {
    list [model::error_pct 1.1 1.0] [model::error_pct 0.9 1.0]
} -result {10.000000000000009 9.999999999999998}

test model-error-zero {a transistor figure of zero fails} -body {
    model::error_pct 1.0 0
} -returnCodes error -result {model: transistor figure 0 is not positive}

cleanupTests
