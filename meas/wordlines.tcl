# Wordline checks for the row decoder run: the addressed line alone, never two at once, none while
# WLEN is low, and the decoder's timing

namespace eval wordlines {}

# Value of a trace at time t, linear between points
proc wordlines::at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "wordlines: time $t outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First crossing of level in the given direction (rise or fall) within [from, to], or -1
proc wordlines::crossing {times values level direction from to} {
    set previousTime -1
    set previousValue 0
    foreach t $times v $values {
        if {$t < $from} {
            set previousTime $t
            set previousValue $v
            continue
        }
        if {$t > $to} {
            break
        }
        if {$previousTime >= 0} {
            set rising [expr {$previousValue < $level && $v >= $level}]
            set falling [expr {$previousValue > $level && $v <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$previousTime + ($t - $previousTime) * ($level - $previousValue) / ($v - $previousValue)}]
            }
        }
        set previousTime $t
        set previousValue $v
    }
    return -1
}

# The run's cycles, each {WE RE address}: every row written, every row read in reverse, two writes
# with RE also high, an idle cycle and a read.
proc wordlines::cycles {} {
    set cycles {}
    for {set k 0} {$k < 16} {incr k} {
        lappend cycles [list 1 0 $k]
    }
    for {set k 15} {$k >= 0} {incr k -1} {
        lappend cycles [list 0 1 $k]
    }
    lappend cycles {1 1 5} {1 1 10} {0 0 3} {0 1 3}
    return $cycles
}

# The wordline that a cycle {we re address} raises, or "" for an idle cycle; WE has priority.
proc wordlines::addressed {cycle} {
    lassign $cycle we re address
    if {$we} {
        return v(wwl$address)
    } elseif {$re} {
        return v(rwl$address)
    }
    return ""
}

# Checks a run against its cycles. traces is a dict of vectors by rawfile name: time, v(vdd), v(clk),
# v(wlen), v(wwlN) and v(rwlN) for every row, and the registered inputs and predecoded lines named in
# registers and predecoded. CLK rises at rise and WLEN falls by off within each cycle of period, in
# seconds. Returns a dict with errors, messages and the timing figures in seconds.
proc wordlines::check {traces cycles period rows registers predecoded {on 6.5e-9} {off 9.5e-9}} {
    set lines {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines v(wwl$row) v(rwl$row)
    }
    foreach name [concat {time v(vdd) v(clk) v(wlen)} $lines $registers $predecoded] {
        if {![dict exists $traces $name]} {
            error "wordlines: trace $name missing from the run"
        }
    }
    set times [dict get $traces time]
    set supply [lindex [dict get $traces v(vdd)] 0]
    set low [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]
    set half [expr {0.5 * $supply}]
    if {[lindex $times end] < [llength $cycles] * $period - 1e-12} {
        error "wordlines: the run ends before its last cycle"
    }
    set messages {}

    # addressed line only, late in each high phase and late in each low phase
    set k 0
    foreach cycle $cycles {
        set expected [wordlines::addressed $cycle]
        set timeOn [expr {$k * $period + $on}]
        set timeOff [expr {$k * $period + $off}]
        foreach line $lines {
            set levelOn [wordlines::at $times [dict get $traces $line] $timeOn]
            set levelOff [wordlines::at $times [dict get $traces $line] $timeOff]
            if {$line eq $expected} {
                if {$levelOn < $high} {
                    lappend messages "cycle $k: $line is [format %.3f $levelOn] V, expected high"
                }
            } elseif {$levelOn > $low} {
                lappend messages "cycle $k: $line is [format %.3f $levelOn] V, expected low"
            }
            if {$levelOff > $low} {
                lappend messages "cycle $k: $line is [format %.3f $levelOff] V with WLEN low"
            }
        }
        incr k
    }

    # no line but the addressed one rises above 10% at any point of its cycle
    set k 0
    foreach cycle $cycles {
        set expected [wordlines::addressed $cycle]
        set start [expr {$k * $period}]
        set end [expr {$start + $period}]
        foreach line $lines {
            if {$line eq $expected} {
                continue
            }
            set peak 0.0
            foreach t $times v [dict get $traces $line] {
                if {$t >= $start && $t < $end && $v > $peak} {
                    set peak $v
                }
            }
            if {$peak > $low} {
                lappend messages "cycle $k: $line is not addressed and reached [format %.3f $peak] V"
            }
        }
        incr k
    }

    # overlap and glitches at every time point, each event counted once where it starts
    set wlen [dict get $traces v(wlen)]
    set values [lmap line $lines {dict get $traces $line}]
    set wlenLowSince -1
    set overlap 0
    set glitch 0
    for {set point 0} {$point < [llength $times]} {incr point} {
        set t [lindex $times $point]
        if {[lindex $wlen $point] >= $low} {
            set wlenLowSince -1
        } elseif {$wlenLowSince < 0} {
            set wlenLowSince $t
        }
        set count 0
        foreach trace $values {
            if {[lindex $trace $point] > $low} {
                incr count
            }
        }
        if {$count > 1} {
            if {!$overlap} {
                lappend messages "overlap: $count wordlines above 10% at [format %.3f [expr {$t * 1e9}]] ns"
            }
            set overlap 1
        } else {
            set overlap 0
        }
        if {$wlenLowSince >= 0 && $t - $wlenLowSince > 1e-9 && $count > 0} {
            if {!$glitch} {
                lappend messages "glitch: a wordline above 10% with WLEN low at [format %.3f [expr {$t * 1e9}]] ns"
            }
            set glitch 1
        } else {
            set glitch 0
        }
    }

    # WLEN to the selected wordline, CLK to the registers and to the last predecoded line
    set clock [dict get $traces v(clk)]
    set lineOn 0.0
    set lineOff 0.0
    set predecode 0.0
    set clockToRegister 0.0
    set k 0
    foreach cycle $cycles {
        lassign $cycle we re address
        set start [expr {$k * $period}]
        set end [expr {$start + $period}]
        set clockRise [wordlines::crossing $times $clock $half rise $start $end]
        set wlenRise [wordlines::crossing $times $wlen $half rise $start $end]
        set wlenFall [wordlines::crossing $times $wlen $half fall $start $end]
        if {$clockRise < 0 || $wlenRise < 0 || $wlenFall < 0} {
            error "wordlines: cycle $k has no CLK or WLEN edge"
        }
        foreach {names worst} [list $registers clockToRegister $predecoded predecode] {
            foreach name $names {
                foreach direction {rise fall} {
                    set t [wordlines::crossing $times [dict get $traces $name] $half $direction $clockRise $wlenFall]
                    if {$t >= 0} {
                        set $worst [expr {max([set $worst], $t - $clockRise)}]
                    }
                }
            }
        }
        if {$we || $re} {
            set line [expr {$we ? "v(wwl$address)" : "v(rwl$address)"}]
            set rise [wordlines::crossing $times [dict get $traces $line] $half rise $wlenRise $end]
            set fall [wordlines::crossing $times [dict get $traces $line] $low fall $wlenFall $end]
            if {$rise < 0 || $fall < 0} {
                lappend messages "cycle $k: $line edge missing"
            } else {
                set lineOn [expr {max($lineOn, $rise - $wlenRise)}]
                set lineOff [expr {max($lineOff, $fall - $wlenFall)}]
            }
        }
        incr k
    }
    return [dict create errors [llength $messages] messages $messages line_on $lineOn line_off $lineOff \
        clock_to_register $clockToRegister predecode $predecode]
}
