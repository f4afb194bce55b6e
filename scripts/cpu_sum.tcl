#!/usr/bin/env tclsh
# Sums the run time of every simulation run under a signoff run's folder, per bench and in all.
# Usage: tclsh scripts/cpu_sum.tcl [build/signoff/butwing]
#
# Neither signoff nor ngspice writes a CPU time into a run folder. Each run is one ngspice thread,
# so its span from run.log.cmd (written as it starts) to the last write of run.log is taken as its
# CPU time, and likewise post.log.cmd to post.log for its post. That holds while no run waits for
# a core, and overstates otherwise. Where ngspice printed its own elapsed time and peak size at
# the end of run.log (rusage), those are used instead.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff butwing]}]
if {![file isdirectory $folder]} {
    puts stderr "cpu_sum: no folder $folder"
    exit 1
}

proc run_folders {folder} {
    set found {}
    if {[file exists [file join $folder run.log]]} {
        lappend found $folder
    }
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[run_folders $child]
    }
    return $found
}

# Modification time in seconds with its fraction, which file mtime rounds away
proc modified {path} {
    exec stat -c %.9Y $path
}

# Seconds and peak megabytes of one run, and how the seconds were found
proc run_time {run} {
    set handle [open [file join $run run.log]]
    set log [read $handle]
    close $handle
    set peak ""
    regexp {Maximum ngspice program size\s*=\s*([0-9.]+)\s*MB} $log -> peak
    if {[regexp {Total elapsed time \(seconds\)\s*=\s*([0-9.]+)} $log -> seconds]} {
        return [list $seconds rusage $peak]
    }
    set command [file join $run run.log.cmd]
    if {![file exists $command]} {
        error "cpu_sum: $run has neither an rusage line nor run.log.cmd"
    }
    list [expr {[modified [file join $run run.log]] - [modified $command]}] files $peak
}

proc post_time {run} {
    set command [file join $run post.log.cmd]
    if {![file exists $command] || ![file exists [file join $run post.log]]} {
        return 0
    }
    expr {[modified [file join $run post.log]] - [modified $command]}
}

set runs [run_folders $folder]
if {[llength $runs] == 0} {
    puts stderr "cpu_sum: no run.log under $folder"
    exit 1
}

# A run folder sits at spec/BENCH/CORNER under the signoff run's folder.
set benches [dict create]
set byFiles 0
foreach run $runs {
    lassign [run_time $run] seconds how peak
    set seconds [expr {$seconds + [post_time $run]}]
    if {$how eq "files"} {
        incr byFiles
    }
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
puts "[llength $runs] runs, $byFiles timed from their file times"
