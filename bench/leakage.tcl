# Array standby current from the rawfiles that bench/leakage.sp writes, storing ones and then zeros

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]

set vdd $env(SIGNOFF_VDD)

# time average over the second half of a run, after the initial conditions have settled
proc average {times values start} {
    set sum 0.0
    set span 0.0
    set last [expr {[llength $times] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        if {$t1 <= $start} {
            continue
        }
        set width [expr {$t1 - max($t0, $start)}]
        set sum [expr {$sum + $width * ([lindex $values $index] + [lindex $values $index+1]) / 2.0}]
        set span [expr {$span + $width}]
    }
    if {$span <= 0} {
        error "leakage: no time after $start s to average over"
    }
    return [expr {$sum / $span}]
}

foreach {pattern level offPullup} {ones 1 xmpu2 zeros 0 xmpu1} {
    set plot [rawfile::read_last [file join $env(SIGNOFF_DIR) leakage_$pattern.raw]]
    set times [rawfile::vector $plot time]
    set start [expr {[lindex $times end] / 2.0}]

    # Every cell must hold its pattern within 10% of a rail over the whole averaging window, or the
    # current is that of metastable cells and means nothing.
    set unresolved {}
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            foreach node {q qb} rail [list $level [expr {1 - $level}]] {
                foreach time $times value [rawfile::vector $plot v(xarray.${node}_${row}_$column)] {
                    if {$time >= $start && abs($value - $rail * $vdd) > 0.1 * $vdd} {
                        lappend unresolved "${node}_${row}_$column=[format %.3f $value]V"
                        break
                    }
                }
            }
        }
    }
    if {[llength $unresolved] > 0} {
        puts "Error: storing $pattern, [llength $unresolved] storage nodes are not within 10% of a rail, e.g. [lrange $unresolved 0 3]"
        exit 1
    }

    # the array's own supply and every bitline's current into it
    set current [expr {-[average $times [rawfile::vector $plot i(varray)] $start]}]
    foreach kind {wbl wblb rbl} {
        for {set column 0} {$column < 16} {incr column} {
            set current [expr {$current + [average $times [rawfile::vector $plot i(vsense_$kind$column)] $start]}]
        }
    }
    set pullup [average $times [rawfile::vector $plot i(@m.xarray.xcell_7_7.$offPullup.msky130_fd_pr__pfet_01v8\[id\])] $start]
    set array($pattern) $current
    set share($pattern) [expr {100.0 * 256 * abs($pullup) / $current}]
    set periphery($pattern) [expr {-[average $times [rawfile::vector $plot i(vperiphery)] $start]}]
    puts [format "%s_ua = %.5f" $pattern [expr {1e6 * $current}]]
    puts [format "%s_pullup_share_pct = %.2f" $pattern $share($pattern)]
}

set worst [expr {$array(ones) > $array(zeros) ? "ones" : "zeros"}]
puts [format "standby_ua = %.5f" [expr {1e6 * $array($worst)}]]
puts [format "pullup_share_pct = %.2f" $share($worst)]
puts [format "periphery_ua = %.5f" [expr {1e6 * max($periphery(ones), $periphery(zeros))}]]
