# The macro bench's cycles, shared by the deck generator and the post.
# Each cycle is {operation address data}: operation is idle, write, read or both (WE = RE = 1, a write).

namespace eval pattern {
    variable period 10e-9
    variable first 5e-9
}

proc pattern::checkerboard {address} {
    expr {$address % 2 ? 0x5555 : 0xAAAA}
}

proc pattern::cycles {} {
    set cycles {{idle 0 0}}

    # checkerboard, then its inverse, each word written and read back at once
    foreach invert {0 1} {
        for {set address 0} {$address < 16} {incr address} {
            set word [expr {[pattern::checkerboard $address] ^ ($invert ? 0xFFFF : 0)}]
            lappend cycles [list write $address $word] [list read $address $word]
        }
    }

    # address in every nibble, so rows that alias show
    for {set address 0} {$address < 16} {incr address} {
        lappend cycles [list write $address [expr {$address * 0x1111}]]
    }
    for {set address 0} {$address < 16} {incr address} {
        lappend cycles [list read $address [expr {$address * 0x1111}]]
    }

    # Q must hold through idle and WE = RE = 1 cycles after a read of mixed data
    lappend cycles {read 9 0x9999} {idle 0 0} {both 6 0xA5C3} {idle 0 0} {read 6 0xA5C3}
    return $cycles
}

# Rising clock edge of cycle n
proc pattern::edge {cycle} {
    variable period
    variable first
    expr {$first + $cycle * $period}
}
