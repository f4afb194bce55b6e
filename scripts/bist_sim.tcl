# Compile and run one of the March C- testbenches in Icarus, and pass its figures on
# usage: tclsh scripts/bist_sim.tcl march|reset ?corner table?

proc fail {message} {
    puts stderr "bist_sim: $message"
    exit 1
}

lassign $argv bench table
switch -- $bench {
    march {
        if {$table eq ""} { set table model/tables/tt.txt }
        set sources {model/butwing.sv rtl/march_c.sv verif/march_c_tb.sv}
        set plusargs [list +butwing_table=$table]
        set figure failures
    }
    reset {
        set sources {rtl/march_c.sv verif/march_c_reset_tb.sv}
        set plusargs {}
        set figure unknowns
    }
    default { fail "unknown bench '$bench', expected march or reset" }
}

foreach file [concat $sources $table] {
    if {![file readable $file]} { fail "$file is missing" }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/bist/$bench
}
file mkdir $work
set image [file join $work $bench.vvp]

# compile
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed:\n$message"
}
if {$message ne ""} { puts $message }

# vvp exits 0 after a $finish but 1 after $fatal, and a test that stops early prints no figure
if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
    puts $output
    fail "vvp stopped with an error"
}
puts $output

set found [regexp -all -line "^$figure = (\\d+)\$" $output]
if {$found != 1} { fail "expected one line '$figure = N', found $found" }
