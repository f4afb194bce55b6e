# Reader for ngspice ASCII rawfiles

namespace eval rawfile {}

# Returns a list of plots, each a dict with title, plotname, names and columns (name -> values).
proc rawfile::read {path} {
    if {![file readable $path]} {
        error "rawfile: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [::read $handle] "\n"]
    close $handle

    set plots {}
    set index 0
    set count [llength $lines]
    while {$index < $count} {
        if {[string trim [lindex $lines $index]] eq ""} {
            incr index
            continue
        }
        set plot [rawfile::parse_plot $path $lines index]
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "rawfile: $path holds no plot"
    }
    return $plots
}

# The file's only plot, or its last where a deck wrote several.
proc rawfile::read_last {path} {
    return [lindex [rawfile::read $path] end]
}

proc rawfile::vector {plot name} {
    set columns [dict get $plot columns]
    foreach key [dict keys $columns] {
        if {[string equal -nocase $key $name]} {
            return [dict get $columns $key]
        }
    }
    error "rawfile: no vector $name in plot [list [dict get $plot plotname]] ([dict size $columns] vectors, first [lrange [dict keys $columns] 0 4])"
}

proc rawfile::parse_plot {path lines indexName} {
    upvar 1 $indexName index
    set header [dict create]
    set count [llength $lines]

    # header
    while {$index < $count} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            dict set header [string trim $key] [string trim $value]
            if {[string trim $key] eq "Variables"} {
                break
            }
        } elseif {[string trim $line] ne ""} {
            error "rawfile: $path line $index is not a header line: '$line'"
        }
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "rawfile: $path has no '$key' line"
        }
    }
    if {![string match -nocase *real* [dict get $header Flags]]} {
        error "rawfile: $path is not a real plot (Flags: [dict get $header Flags])"
    }
    set nvars [dict get $header {No. Variables}]
    set npoints [dict get $header {No. Points}]
    if {![string is integer -strict $nvars] || $nvars < 1 || ![string is integer -strict $npoints] || $npoints < 1} {
        error "rawfile: $path has a bad variable or point count ($nvars, $npoints)"
    }

    # variables
    set names {}
    for {set variable 0} {$variable < $nvars} {incr variable} {
        set fields [split [string trim [lindex $lines $index]] "\t "]
        set fields [lsearch -all -inline -not -exact $fields ""]
        if {[llength $fields] < 2 || [lindex $fields 0] != $variable} {
            error "rawfile: $path is cut off or garbled in its variable list"
        }
        lappend names [lindex $fields 1]
        incr index
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "rawfile: $path has no Values: line after its variables"
    }
    incr index

    # values, point by point
    set tokens {}
    set needed [expr {$npoints * ($nvars + 1)}]
    while {$index < $count && [llength $tokens] < $needed} {
        set line [lindex $lines $index]
        if {[regexp {^[A-Za-z. ]+:} $line]} {
            break
        }
        lappend tokens {*}[string trim $line]
        incr index
    }
    if {[llength $tokens] < $needed} {
        error "rawfile: $path is truncated: [llength $tokens] of $needed values for $npoints points"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set position 0
    for {set point 0} {$point < $npoints} {incr point} {
        set label [lindex $tokens $position]
        if {$label != $point} {
            error "rawfile: $path point $point is labelled '$label'"
        }
        incr position
        foreach name $names {
            set value [lindex $tokens $position]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "rawfile: $path has a non-numeric value '$value' for $name at point $point"
            }
            dict lappend columns $name [expr {double($value)}]
            incr position
        }
    }
    set title [expr {[dict exists $header Title] ? [dict get $header Title] : ""}]
    set plotname [expr {[dict exists $header Plotname] ? [dict get $header Plotname] : ""}]
    return [dict create title $title plotname $plotname names $names columns $columns]
}
