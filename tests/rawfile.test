package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas rawfile.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

test rawfile-plots {two plots in one file keep their order and values} -body {
    set plots [rawfile::read [file join $cases butterfly_pwl.raw]]
    list [llength $plots] [rawfile::vector [lindex $plots 0] v(qb)] [rawfile::vector [lindex $plots 1] v(q)]
} -result {2 {1.0 1.0 0.0 0.0} {1.0 1.0 0.0 0.0}}

test rawfile-names {vector names are found whatever their case} -body {
    rawfile::vector [rawfile::read_last [file join $cases butterfly_pwl.raw]] V(QB)
} -result {0.0 0.4 0.6 1.0}

test rawfile-missing-vector {an absent vector fails} -body {
    rawfile::vector [rawfile::read_last [file join $cases butterfly_pwl.raw]] v(rbl)
} -returnCodes error -match glob -result {*no vector v(rbl)*}

test rawfile-truncated {a file cut off before its last point fails} -body {
    rawfile::read [file join $cases truncated.raw]
} -returnCodes error -match glob -result {*is truncated: 11 of 20 values for 5 points}

test rawfile-nonnumeric {a garbled number fails} -body {
    rawfile::read [file join $cases nonnumeric.raw]
} -returnCodes error -match glob -result {*non-numeric*1.7x99*}

test rawfile-nan {nan from ngspice fails} -body {
    rawfile::read [file join $cases nan.raw]
} -returnCodes error -match glob -result {*non-numeric*nan*}

test rawfile-absent {a file that is not there fails} -body {
    rawfile::read [file join $cases no_such_file.raw]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
