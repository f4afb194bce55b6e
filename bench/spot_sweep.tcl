# Spot current that halves the SNM, from the curves that bench/breakdown.sp (hold, bitcell8t) or
# bench/sram6t.sp (read, bitcell6t) writes. The argument names the spot-free SNM figure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas snm.tcl]
source [file join $root meas breakdown.tcl]
source [file join $root meas spotsweep.tcl]

set folder $env(SIGNOFF_DIR)
if {[llength $argv] != 1} {
    error "usage: tclsh bench/spot_sweep.tcl NAME_OF_SPOT_FREE_SNM_FIGURE"
}

# spot-free margin
set freshQ [rawfile::read_last [file join $folder fresh_q.raw]]
set freshQb [rawfile::read_last [file join $folder fresh_qb.raw]]
set fresh [spotsweep::margin [rawfile::vector $freshQ v(q)] [rawfile::vector $freshQ v(qb)] \
    [rawfile::vector $freshQb v(q)] [rawfile::vector $freshQb v(qb)]]
set vdd [lindex [rawfile::vector $freshQ v(vdd)] 0]
if {!($vdd > 0.5)} {
    error "the supply in the fresh curve is $vdd V"
}

# each placement, named by the gate node and the spot's other end
set currents [dict create]
foreach placement {qb_drain qb_psource qb_nsource q_drain q_psource q_nsource} {
    set current [spotsweep::halving_current [file join $folder ${placement}_q.raw] \
        [file join $folder ${placement}_qb.raw] $fresh $vdd]
    dict set currents $placement $current
}

# worse side of each location, then the worst location: 1 drain, 2 p-source, 3 n-source
set locations [dict create]
foreach location {drain psource nsource} {
    dict set locations $location [expr {min([dict get $currents qb_$location], [dict get $currents q_$location])}]
}
set worst [spotsweep::lowest $locations]

# Figures are printed only once every placement has halved, so a failed sweep prints none.
puts [format "%s = %.3f" [lindex $argv 0] [expr {1000 * $fresh}]]
dict for {name current} [dict merge $currents $locations] {
    puts [format "%s_ua = %.3f" $name [expr {1e6 * $current}]]
}
puts [format "halving_ua = %.3f" [expr {1e6 * [dict get $locations $worst]}]]
puts "worst_location = [expr {[lsearch {drain psource nsource} $worst] + 1}]"
