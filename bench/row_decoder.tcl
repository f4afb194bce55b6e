# Checks the row_decoder run: the addressed wordline alone, never two at once, none while WLEN is low

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# ngspice ASCII rawfile into a dict of name -> list of values
proc read_raw {path} {
    if {![file readable $path]} {fail "no rawfile $path"}
    set f [open $path r]
    set text [read $f]
    close $f
    set at [string first "\nValues:\n" $text]
    if {$at < 0} {fail "$path has no Values section"}
    set names {}
    set variables -1
    set points -1
    set in_variables 0
    foreach line [split [string range $text 0 $at] \n] {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> variables]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[string match "Variables:*" $line]} {set in_variables 1; continue}
        if {$in_variables && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            regsub {^v\((.*)\)$} [string tolower $name] {\1} name
            lappend names $name
        }
    }
    if {$variables < 1 || $points < 2 || [llength $names] != $variables} {
        fail "$path has a garbled header"
    }
    set tokens [regexp -all -inline {\S+} [string range $text [expr {$at + 9}] end]]
    if {[llength $tokens] != $points * ($variables + 1)} {
        fail "$path is truncated: [llength $tokens] values for $points points"
    }
    set data [dict create]
    foreach name $names {dict set data $name {}}
    set i 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $tokens $i] != $p} {fail "$path: point $p out of order"}
        incr i
        foreach name $names {
            set value [lindex $tokens $i]
            if {![string is double -strict $value]} {fail "$path: $value is not a number"}
            dict lappend data $name $value
            incr i
        }
    }
    return $data
}

# value of a trace at time t, linear between points
proc at {times values t} {
    set n [llength $times]
    set lo 0
    set hi [expr {$n - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {fail "time $t outside the run"}
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} {set lo $mid} else {set hi $mid}
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} {return $v0}
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# first crossing of level in the given direction within [from, to], or -1
proc crossing {times values level direction from to} {
    set previous_t -1
    set previous_v 0
    foreach t $times v $values {
        if {$t < $from} {set previous_t $t; set previous_v $v; continue}
        if {$t > $to} break
        if {$previous_t >= 0} {
            set rising [expr {$previous_v < $level && $v >= $level}]
            set falling [expr {$previous_v > $level && $v <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return -1
}

# cycle schedule, as driven by the deck: WE RE address
set cycles {}
for {set k 0} {$k < 16} {incr k} {lappend cycles [list 1 0 $k]}
for {set k 15} {$k >= 0} {incr k -1} {lappend cycles [list 0 1 $k]}
lappend cycles {1 1 5} {1 1 10} {0 0 3} {0 1 3}
set period 10e-9

if {![info exists env(SIGNOFF_DIR)]} {fail "SIGNOFF_DIR is not set"}
set data [read_raw [file join $env(SIGNOFF_DIR) row_decoder.raw]]
foreach name {time vdd clk wlen} {
    if {![dict exists $data $name]} {fail "trace $name missing from the rawfile"}
}
set lines {}
for {set r 0} {$r < 16} {incr r} {lappend lines wwl$r rwl$r}
foreach name [concat $lines {a0_q a1_q a2_q a3_q we_q re_q xdec.pa0 xdec.pa1 xdec.pa2 xdec.pa3 xdec.pb0 xdec.pb1 xdec.pb2 xdec.pb3}] {
    if {![dict exists $data $name]} {fail "trace $name missing from the rawfile"}
}
set times [dict get $data time]
set supply [lindex [dict get $data vdd] 0]
set low [expr {0.1 * $supply}]
set high [expr {0.9 * $supply}]
set half [expr {0.5 * $supply}]
if {[lindex $times end] < [llength $cycles] * $period - 1e-12} {fail "run ends before the last cycle"}

set errors 0

# addressed line only, in the middle of each high phase and late in each low phase
set k 0
foreach cycle $cycles {
    lassign $cycle we re address
    set expected ""
    if {$we} {
        set expected wwl$address
    } elseif {$re} {
        set expected rwl$address
    }
    set t_on [expr {$k * $period + 6.5e-9}]
    set t_off [expr {$k * $period + 9.5e-9}]
    foreach line $lines {
        set on [at $times [dict get $data $line] $t_on]
        set off [at $times [dict get $data $line] $t_off]
        if {$line eq $expected} {
            if {$on < $high} {
                puts "cycle $k: $line is [format %.3f $on] V, expected high"
                incr errors
            }
        } elseif {$on > $low} {
            puts "cycle $k: $line is [format %.3f $on] V, expected low"
            incr errors
        }
        if {$off > $low} {
            puts "cycle $k: $line is [format %.3f $off] V with WLEN low"
            incr errors
        }
    }
    incr k
}

# overlap and glitches, at every time point
set wlen [dict get $data wlen]
set traces [lmap line $lines {dict get $data $line}]
set wlen_low_since 0
set overlap 0
set glitch 0
for {set p 0} {$p < [llength $times]} {incr p} {
    set t [lindex $times $p]
    if {[lindex $wlen $p] >= $low} {set wlen_low_since -1} elseif {$wlen_low_since < 0} {set wlen_low_since $t}
    set count 0
    foreach trace $traces {
        if {[lindex $trace $p] > $low} {incr count}
    }
    # count each event once, where it starts
    if {$count > 1} {
        if {!$overlap} {
            puts "overlap: $count wordlines above 10% at [format %.3f [expr {$t * 1e9}]] ns"
            incr errors
        }
        set overlap 1
    } else {
        set overlap 0
    }
    if {$wlen_low_since >= 0 && $t - $wlen_low_since > 1e-9 && $count > 0} {
        if {!$glitch} {
            puts "glitch: a wordline above 10% with WLEN low at [format %.3f [expr {$t * 1e9}]] ns"
            incr errors
        }
        set glitch 1
    } else {
        set glitch 0
    }
}

# timing: WLEN to the selected wordline, CLK to the registers and to the last predecoded line
set clk [dict get $data clk]
set wl_on_worst 0
set wl_off_worst 0
set predecode_worst 0
set clk_to_q_worst 0
set k 0
foreach cycle $cycles {
    lassign $cycle we re address
    set start [expr {$k * $period}]
    set end [expr {$start + $period}]
    set clk_rise [crossing $times $clk $half rise $start $end]
    set wlen_rise [crossing $times $wlen $half rise $start $end]
    set wlen_fall [crossing $times $wlen $half fall $start $end]
    if {$clk_rise < 0 || $wlen_rise < 0 || $wlen_fall < 0} {fail "cycle $k: CLK or WLEN edge missing"}
    foreach name {a0_q a1_q a2_q a3_q we_q re_q} {
        foreach direction {rise fall} {
            set t [crossing $times [dict get $data $name] $half $direction $clk_rise $wlen_fall]
            if {$t >= 0 && $t - $clk_rise > $clk_to_q_worst} {set clk_to_q_worst [expr {$t - $clk_rise}]}
        }
    }
    foreach name {xdec.pa0 xdec.pa1 xdec.pa2 xdec.pa3 xdec.pb0 xdec.pb1 xdec.pb2 xdec.pb3} {
        foreach direction {rise fall} {
            set t [crossing $times [dict get $data $name] $half $direction $clk_rise $wlen_fall]
            if {$t >= 0 && $t - $clk_rise > $predecode_worst} {set predecode_worst [expr {$t - $clk_rise}]}
        }
    }
    if {$we || $re} {
        set line [expr {$we ? "wwl$address" : "rwl$address"}]
        set on [crossing $times [dict get $data $line] $half rise $wlen_rise $end]
        set off [crossing $times [dict get $data $line] $low fall $wlen_fall $end]
        if {$on < 0 || $off < 0} {
            puts "cycle $k: $line edge missing"
            incr errors
        } else {
            if {$on - $wlen_rise > $wl_on_worst} {set wl_on_worst [expr {$on - $wlen_rise}]}
            if {$off - $wlen_fall > $wl_off_worst} {set wl_off_worst [expr {$off - $wlen_fall}]}
        }
    }
    incr k
}

puts "wl_on_ns = [format %.4f [expr {$wl_on_worst * 1e9}]]"
puts "wl_off_ns = [format %.4f [expr {$wl_off_worst * 1e9}]]"
puts "clk_to_q_ns = [format %.4f [expr {$clk_to_q_worst * 1e9}]]"
puts "predecode_ns = [format %.4f [expr {$predecode_worst * 1e9}]]"
puts "decoder_errors = $errors"
