# Runs every tcltest file of the project and prints one closing count.
# Test names listed in tests/misses are known misses: printed, and not failing the run.

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, counted as failures"
        incr failed $skip
        lappend unexpected [file tail $file]
    }
    incr passed $pass
    incr failed $fail
    foreach {match name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$name in $misses} {
            puts "known miss: $name"
        } else {
            lappend unexpected $name
        }
    }
    if {$fail > 0 && [llength [regexp -all -inline {==== \S+ FAILED} $output]] == 0} {
        lappend unexpected [file tail $file]
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
