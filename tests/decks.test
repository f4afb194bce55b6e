package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Runs one deck of tests/cases through the simulator at one corner and returns its exit code and
# every log of the run, joined.
proc simulate {bench corner {config cases.toml}} {
    global root
    set out [file join $root build signoff cases_$bench]
    set code [catch {exec signoff sim [file join tests cases $config] $bench --corner $corner \
        --samples 0 -j 2 --out $out 2>@1} output]
    set logs $output
    foreach log [glob -nocomplain -directory [file join $out spec $bench $corner] *.log] {
        set handle [open $log]
        append logs "\n" [read $handle]
        close $handle
    }
    list $code $logs
}

test decks-leakage-no-state {a leakage deck with no stored state is refused, not measured} -body {
    cd $root
    lassign [simulate leakage_no_state ff] code logs
    list $code [regexp {storage nodes are not within 10% of a rail} $logs] [regexp {standby_ua = } $logs]
} -result {1 1 0}

test decks-write-flip-stuck {a cell that cannot be written fails the run and prints no flip time} -body {
    cd $root
    lassign [simulate write_flip_stuck fs] code logs
    list $code [regexp {far-end cell did not flip} $logs] [regexp {flip_ns = } $logs]
} -result {1 1 0}

test decks-array-leakage-no-state {the drawn array's leakage deck with no stored state is refused} -body {
    cd $root
    lassign [simulate array_leakage_no_state ff array_cases.toml] code logs
    list $code [regexp {storage nodes are not within 10% of a rail} $logs] [regexp {standby_ua = } $logs]
} -result {1 1 0}

cleanupTests
