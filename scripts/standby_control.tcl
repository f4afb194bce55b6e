# The .control block of the standby decks: every saved vector, a run storing all ones, then all zeros.
# ngspice takes a limited number of vectors on one save line, so they go 64 to a line. reset reads the
# circuit again, so the states follow the new value of stored, but it also drops the KLU option,
# which is set again because the second run would otherwise solve with Sparse.
proc standby_control {saved prefix {ending ""}} {
    set saves {}
    for {set index 0} {$index < [llength $saved]} {incr index 64} {
        lappend saves "save [join [lrange $saved $index [expr {$index + 63}]] { }]"
    }
    set saves [join $saves \n]
    set block "\n.control\nset filetype=ascii\noption klu\n$saves\n"
    append block "tran 0.2n 20n\nwrite ${prefix}_ones.raw\nalterparam stored=0\nreset\noption klu\n$saves\n"
    append block "tran 0.2n 20n\nwrite ${prefix}_zeros.raw\n$ending.endc\n.end"
    return $block
}
