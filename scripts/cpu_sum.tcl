#!/usr/bin/env tclsh
# Sums the run time of every simulation run under a signoff run's folder, per bench and in all.
# Usage: tclsh scripts/cpu_sum.tcl [build/signoff/butwing]
#
# Neither signoff nor ngspice writes a CPU time into a run folder. Each run is one ngspice thread,
# so the span from the creation of its run.log (as ngspice starts) to its last write is taken as its
# CPU time, and likewise for post.log. signoff writes run.log.cmd for every queued run before any
# starts, so its time would count the wait. The span equals CPU time while no run waits for a core,
# and overstates it otherwise. Peak memory is ngspice's own, where it printed rusage.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff butwing]}]
if {![file isdirectory $folder]} {
    puts stderr "cpu_sum: no folder $folder"
    exit 1
}

# A run folder sits at spec/BENCH/CORNER and holds run.log (a deck) or command.log (a command bench).
# A planted fault's own run.log spans its whole nested signoff run, whose runs are counted in its spec/.
proc run_folders {folder} {
    set found {}
    if {[file tail [file dirname [file dirname $folder]]] eq "spec" &&
            ([file exists [file join $folder run.log]] || [file exists [file join $folder command.log]])} {
        lappend found $folder
    }
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[run_folders $child]
    }
    return $found
}

# Seconds from a file's creation to its last write. file mtime rounds to whole seconds and Tcl
# gives no creation time, so both come from stat.
proc span {path} {
    lassign [exec stat -c {%.3W %.3Y} $path] born modified
    if {$born <= 0} {
        error "cpu_sum: the file system gives no creation time for $path"
    }
    expr {$modified - $born}
}

# Seconds of a run and its post, and ngspice's peak size in MB or ""
proc run_time {run} {
    set log [file join $run run.log]
    if {![file exists $log]} {
        return [list [span [file join $run command.log]] ""]
    }
    set seconds [span $log]
    if {[file exists [file join $run post.log]]} {
        set seconds [expr {$seconds + [span [file join $run post.log]]}]
    }
    set handle [open [file join $run run.log]]
    set log [read $handle]
    close $handle
    set peak ""
    regexp {Maximum ngspice program size\s*=\s*([0-9.]+)\s*MB} $log -> peak
    list $seconds $peak
}

set runs [run_folders $folder]
if {[llength $runs] == 0} {
    puts stderr "cpu_sum: no run.log or command.log under a spec folder of $folder"
    exit 1
}

set benches [dict create]
foreach run $runs {
    lassign [run_time $run] seconds peak
    set parts [file split [string range $run [string length $folder] end]]
    set bench [expr {[llength $parts] >= 3 ? [lindex $parts end-1] : [lindex $parts end]}]
    dict update benches $bench entry {
        if {![info exists entry]} {
            set entry [dict create runs 0 seconds 0.0 peak 0.0]
        }
        dict incr entry runs
        dict set entry seconds [expr {[dict get $entry seconds] + $seconds}]
        if {$peak ne "" && $peak > [dict get $entry peak]} {
            dict set entry peak $peak
        }
    }
}

set total 0.0
puts [format "%-24s %6s %12s %10s" bench runs "CPU minutes" "peak MB"]
foreach bench [lsort [dict keys $benches]] {
    set entry [dict get $benches $bench]
    set minutes [expr {[dict get $entry seconds] / 60.0}]
    set total [expr {$total + $minutes}]
    set peak [expr {[dict get $entry peak] > 0 ? [format %.0f [dict get $entry peak]] : "-"}]
    puts [format "%-24s %6d %12.1f %10s" $bench [dict get $entry runs] $minutes $peak]
}
puts [format "cpu_minutes = %.1f" $total]
puts "[llength $runs] runs"
