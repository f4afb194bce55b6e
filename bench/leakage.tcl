# Array standby current from the rawfiles that bench/leakage.sp writes, storing ones and then zeros

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas standby.tcl]

set vdd $env(SIGNOFF_VDD)

# Averages run over the second half of each run, after the initial conditions have settled.
if {[catch {
    foreach {pattern level} {ones 1 zeros 0} {
        set plot [rawfile::read_last [file join $env(SIGNOFF_DIR) leakage_$pattern.raw]]
        set start [expr {[lindex [rawfile::vector $plot time] end] / 2.0}]
        standby::check_states $plot $pattern $level $vdd $start
        dict set array $pattern [standby::array_current $plot $start]
        dict set periphery $pattern [standby::periphery_current $plot $start]
        if {$pattern eq "ones"} {
            set pullup [standby::pullup_current $plot $start]
        }
    }
    set figures [standby::figures $array $pullup $periphery]
} message]} {
    puts "Error: $message"
    exit 1
}

foreach {name format} {ones_ua %.5f ones_pullup_share_pct %.2f zeros_ua %.5f zeros_pullup_share_pct %.2f
        standby_ua %.5f pullup_na %.4f pullup_share_pct %.2f periphery_ua %.5f} {
    puts [format "%s = $format" $name [dict get $figures $name]]
}
