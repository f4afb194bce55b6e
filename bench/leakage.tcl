# Array standby current from the rawfile that bench/leakage.sp writes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]

set vdd $env(SIGNOFF_VDD)
set plot [rawfile::read_last [file join $env(SIGNOFF_DIR) leakage.raw]]
set times [rawfile::vector $plot time]
set stop [lindex $times end]
set start [expr {$stop / 2.0}]

# time average over the second half of the run, after the initial conditions have settled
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

# Every cell must hold its pattern within 10% of a rail over the whole averaging window, or the
# current is that of metastable cells and means nothing.
set unresolved {}
foreach {pattern high} {ones q zeros qb} {
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            foreach node {q qb} {
                set values [rawfile::vector $plot v(x$pattern.${node}_${row}_$column)]
                set level [expr {$node eq $high ? 1 : 0}]
                foreach time $times value $values {
                    if {$time < $start} {
                        continue
                    }
                    set error [expr {abs($value - $level * $vdd)}]
                    if {$error > 0.1 * $vdd} {
                        lappend unresolved "x$pattern.${node}_${row}_$column=[format %.3f $value]V"
                        break
                    }
                }
            }
        }
    }
}
if {[llength $unresolved] > 0} {
    puts "Error: [llength $unresolved] storage nodes are not within 10% of a rail, e.g. [lrange $unresolved 0 3]"
    exit 1
}

foreach {pattern device} {ones xmpu2 zeros xmpu1} {
    set current [expr {-[average $times [rawfile::vector $plot i(varray_$pattern)] $start]}]
    foreach kind {wbl wblb rbl} {
        for {set column 0} {$column < 16} {incr column} {
            set current [expr {$current + [average $times [rawfile::vector $plot i(vsense_${kind}_${pattern}_$column)] $start]}]
        }
    }
    set pullup [average $times [rawfile::vector $plot @m.x$pattern.xcell_7_7.$device.msky130_fd_pr__pfet_01v8\[id\]] $start]
    set array($pattern) $current
    set share($pattern) [expr {100.0 * 256 * abs($pullup) / $current}]
    puts [format "%s_ua = %.5f" $pattern [expr {1e6 * $current}]]
    puts [format "%s_pullup_share_pct = %.2f" $pattern $share($pattern)]
}

set worst [expr {$array(ones) > $array(zeros) ? "ones" : "zeros"}]
puts [format "standby_ua = %.5f" [expr {1e6 * $array($worst)}]]
puts [format "pullup_share_pct = %.2f" $share($worst)]
puts [format "periphery_ua = %.5f" [expr {-1e6 * [average $times [rawfile::vector $plot i(vperiphery)] $start]}]]
