package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Device models and subcircuits instantiated by a netlist, one entry per instance line
proc instances {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set found {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![regexp -nocase {^x\S*} $line]} {
            continue
        }
        set words [lsearch -all -inline -not -exact [split $line] ""]
        set first [lsearch -glob $words *=*]
        lappend found [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]
    }
    return $found
}

# Instances in the macro that are neither nfet_01v8, pfet_01v8 nor one of the project's own subcircuits
proc foreign {paths} {
    set own {}
    foreach path $paths {
        set handle [open $path]
        foreach {match name} [regexp -all -inline -nocase -line {^(?:\*\*)?\.subckt\s+(\S+)} [read $handle]] {
            lappend own [string tolower $name]
        }
        close $handle
    }
    set found {}
    foreach path $paths {
        foreach model [instances $path] {
            set model [string tolower $model]
            if {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} && $model ni $own} {
                lappend found "[file tail $path]: $model"
            }
        }
    }
    return [lsort -unique $found]
}

test devices-macro {the macro uses nfet_01v8, pfet_01v8 and its own cells only} -body {
    set leaves [glob -nocomplain -directory [file join $root build netlist] *.spice]
    if {[llength $leaves] == 0} {
        error "no leaf netlists in build/netlist; run make first"
    }
    join [foreign [concat $leaves [glob -directory [file join $root spice] *.spice]]] "\n"
} -result {}

test devices-catches-hvt {a register built from kit hvt devices is caught} -body {
    join [foreign [list [file join $here cases hvt_register.spice]]] "\n"
} -result "hvt_register.spice: sky130_fd_pr__pfet_01v8_hvt\nhvt_register.spice: sky130_fd_pr__special_nfet_01v8"

test devices-catches-kit-cell {a kit standard cell in the macro is caught} -body {
    join [foreign [list [file join $here cases kit_cell_control.spice]]] "\n"
} -result "kit_cell_control.spice: sky130_fd_sc_hd__dfxtp_1"

cleanupTests
