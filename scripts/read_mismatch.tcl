#!/usr/bin/env tclsh
# Sums up the read_access mismatch runs under a folder (one signoff sim output folder per corner):
# the worst SE margin, and every sample whose Q crossed twice, ended wrong or failed another check.
# Usage: tclsh scripts/read_mismatch.tcl FOLDER RUNS CORNER...
# where each corner must have RUNS runs (40 samples and the nominal run are 41 at one temperature).
# Exits 1 when a corner has another count of runs, or any sample failed or left no figures.

lassign $argv folder expected
set corners [lrange $argv 2 end]
if {$folder eq "" || ![file isdirectory $folder] || ![string is integer -strict $expected] || [llength $corners] == 0} {
    puts stderr "usage: read_mismatch.tcl FOLDER RUNS CORNER..."
    exit 1
}

# Run folders sit at CORNER/spec/read_access/RUN under the folder.
set runs {}
set missing 0
foreach corner $corners {
    set found [lsort [glob -nocomplain -types d [file join $folder $corner spec read_access *]]]
    if {[llength $found] != $expected} {
        puts "read_mismatch: $corner has [llength $found] runs, not $expected"
        incr missing
    }
    lappend runs {*}$found
}

set summary [dict create]
set failed 0
foreach run $runs {
    set corner [lindex [file split [string range $run [string length $folder] end]] 1]
    set name [file tail $run]
    set log ""
    if {[file exists [file join $run run.log]]} {
        set handle [open [file join $run run.log]]
        set log [read $handle]
        close $handle
    }
    dict update summary $corner entry {
        if {![info exists entry]} {
            set entry [dict create samples 0 margin {} where {} access {} q_errors 0 other_errors 0 unfinished 0 failures {}]
        }
        dict incr entry samples
        set qErrors [regexp -all -line {^Error: Q (crossed VDD/2 more than once|ends at)} $log]
        set errors [regexp -all -line {^Error: } $log]
        set margins [regexp -all -inline -line {^se_margin_ns = (\S+)} $log]
        set accesses [regexp -all -inline -line {^access_ns = (\S+)} $log]
        if {$qErrors > 0} {
            dict incr entry q_errors
            dict lappend entry failures "$name: Q crossed twice or ended wrong"
        } elseif {$errors > 0} {
            dict incr entry other_errors
            dict lappend entry failures "$name: [lindex [regexp -inline -line {^Error: .*$} $log] 0]"
        } elseif {[llength $margins] == 0 || ![string is double -strict [lindex $margins end]]} {
            dict incr entry unfinished
            dict lappend entry failures "$name: no se_margin_ns in run.log"
        } else {
            set margin [lindex $margins end]
            if {[dict get $entry margin] eq "" || $margin < [dict get $entry margin]} {
                dict set entry margin $margin
                dict set entry where $name
            }
            set access [lindex $accesses end]
            if {[string is double -strict $access] && ([dict get $entry access] eq "" || $access > [dict get $entry access])} {
                dict set entry access $access
            }
        }
    }
}

puts [format "%-7s %8s %16s %-26s %14s %9s %13s %11s" corner runs "worst SE margin" "at" "worst access" "Q errors" "other errors" "unfinished"]
foreach corner [lsort [dict keys $summary]] {
    set entry [dict get $summary $corner]
    set margin [expr {[dict get $entry margin] eq "" ? "-" : [format "%.3f ns" [dict get $entry margin]]}]
    set access [expr {[dict get $entry access] eq "" ? "-" : [format "%.3f ns" [dict get $entry access]]}]
    puts [format "%-7s %8d %16s %-26s %14s %9d %13d %11d" $corner [dict get $entry samples] $margin \
        [dict get $entry where] $access [dict get $entry q_errors] [dict get $entry other_errors] [dict get $entry unfinished]]
    foreach failure [dict get $entry failures] {
        puts "  $failure"
    }
    incr failed [expr {[dict get $entry q_errors] + [dict get $entry other_errors] + [dict get $entry unfinished]}]
}
puts "failed_samples = $failed"
exit [expr {$failed > 0 || $missing > 0}]
