# Largest square nested in each lobe of a butterfly whose inverter curves may rise

namespace eval nested {
    # grid pitch of the square's side and corner, in volts
    variable pitch 0.001
    variable huge 1e9
    variable corner {}
    variable square {}
}

# Same arguments and result as snm::butterfly. The measure along the diagonal that snm::butterfly uses
# holds only while both read curves fall. A spot from Q to QB makes them rise, and the diagonal then
# overstates the square, so here each lobe is bounded by the crossings of the curves and searched for
# the largest square that fits. The result is rounded down to the pitch.
proc nested::butterfly {qForcedA qbReadA qReadB qbForcedB} {
    nested::check $qForcedA $qbReadA
    nested::check $qbForcedB $qReadB

    set upper [nested::lobe $qForcedA $qbReadA $qReadB $qbForcedB]

    # The lower lobe is the upper one of the plot mirrored about Q = QB, where the curves swap roles.
    set lower [nested::lobe $qbForcedB $qReadB $qbReadA $qForcedA]
    return [dict create snm [expr {min($upper, $lower)}] upper $upper lower $lower]
}

proc nested::check {forced read} {
    if {[llength $forced] != [llength $read]} {
        error "nested: a curve has [llength $forced] forced values and [llength $read] read values"
    }
    if {[llength $forced] < 3} {
        error "nested: a curve needs 3 points or more, not [llength $forced]"
    }
    set previous ""
    foreach x $forced y $read {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "nested: non-numeric point ($x, $y)"
        }
        if {$previous ne "" && $x < $previous} {
            error "nested: the forced node falls from $previous to $x"
        }
        set previous $x
    }
}

# Stable point and trip point of the state that holds x low, from the crossings sorted by x: the
# first crossing is that state's stable point only if it lies on its own side of x = y, and the next
# crossing closes its lobe. Returns {} where the state does not exist, and a trip point of {} where
# no second crossing closes the lobe.
proc nested::bounds {points} {
    if {[llength $points] == 0} {
        return {}
    }
    lassign [lindex $points 0] sx sy
    if {$sy <= $sx + 1e-9} {
        return {}
    }
    return [list [lindex $points 0] [lindex $points 1]]
}

# Curve A is y = fA(x) over its forced x, curve B is x = fB(y) over its forced y. Returns the side of
# the largest square in the lobe of the state that holds x low, or 0 where that state does not exist
# or no second crossing closes its lobe.
proc nested::lobe {xsA ysA xsB ysB} {
    variable pitch
    variable huge

    set bounds [nested::bounds [nested::crossings $xsA $ysA $xsB $ysB]]
    if {[llength $bounds] != 2 || [lindex $bounds 1] eq ""} {
        return 0.0
    }
    lassign [lindex $bounds 0] sx sy
    lassign [lindex $bounds 1] mx my
    if {$mx <= $sx || $sy <= $my} {
        return 0.0
    }

    # The lobe runs from the stable point S to the trip point M. It lies under A over [sx, mx] and right
    # of B over [my, sy]; where A rises above sy, or B bends left of sx, only the other curve bounds it.
    set xLow $sx
    foreach x $xsB y $ysB {
        if {$y >= $my && $y <= $sy} {
            set xLow [expr {min($xLow, $x)}]
        }
    }
    set yHigh $sy
    foreach x $xsA y $ysA {
        if {$x >= $sx && $x <= $mx} {
            set yHigh [expr {max($yHigh, $y)}]
        }
    }
    set columns [expr {int(ceil(($mx - $xLow) / $pitch))}]
    set rows [expr {int(ceil(($yHigh - $my) / $pitch))}]
    if {$columns < 1 || $rows < 1} {
        return 0.0
    }

    # lowest top edge over each column step, highest left edge over each row step
    set tops [nested::steps $xsA $ysA $xLow $columns min $sx $sy $mx [expr {-$huge}]]
    set lefts [nested::steps $ysB $xsB $my $rows max $my $huge $sy $sx]
    set topTable [nested::table $tops min]
    set leftTable [nested::table $lefts max]

    # bisection on the side, in whole steps
    set good 0
    set bad [expr {min($columns, $rows) + 1}]
    while {$bad - $good > 1} {
        set side [expr {($good + $bad) / 2}]
        if {[nested::fits $side $topTable $leftTable $columns $rows $xLow $my]} {
            set good $side
        } else {
            set bad $side
        }
    }

    # where the square sits, for nested::squares: the last fit that succeeded was the one for good
    if {$good > 0} {
        variable corner
        variable square [list {*}$corner [expr {$good * $pitch}]]
    }
    return [expr {$good * $pitch}]
}

# The largest square of each lobe as {x y side}, its lower left corner in the plot's (Q, QB) plane,
# or {} where the lobe has none. Same arguments as nested::butterfly.
proc nested::squares {qForcedA qbReadA qReadB qbForcedB} {
    variable square
    nested::check $qForcedA $qbReadA
    nested::check $qbForcedB $qReadB

    set square {}
    nested::lobe $qForcedA $qbReadA $qReadB $qbForcedB
    set upper $square

    # the lower lobe is searched mirrored, so its corner comes back with x and y swapped
    set square {}
    nested::lobe $qbForcedB $qReadB $qbReadA $qForcedA
    set lower {}
    if {[llength $square] == 3} {
        lassign $square y x side
        set lower [list $x $y $side]
    }
    return [dict create upper $upper lower $lower]
}

# Does a square of the given side (in steps) fit? Its top edge must stay under the tops over its
# columns and its left edge right of the lefts over its rows.
proc nested::fits {side topTable leftTable columns rows xLow yLow} {
    variable pitch
    variable huge

    # smallest left edge that a square needs with its bottom at this row or any lower one
    set needed {}
    set bottoms {}
    set best $huge
    set bottom 0
    for {set row 0} {$row <= $rows} {incr row} {
        if {$row + $side <= $rows} {
            set left [nested::range $leftTable $row $side max]
            if {$left < $best} {
                set best $left
                set bottom $row
            }
        }
        lappend needed $best
        lappend bottoms $bottom
    }

    for {set column 0} {$column + $side <= $columns} {incr column} {
        set top [nested::range $topTable $column $side min]
        set row [expr {int(floor(($top - $yLow) / $pitch + 1e-9)) - $side}]
        if {$row < 0} {
            continue
        }
        set row [expr {min($row, $rows)}]
        if {[lindex $needed $row] <= $xLow + $column * $pitch + 1e-12} {
            variable corner [list [expr {$xLow + $column * $pitch}] [expr {$yLow + [lindex $bottoms $row] * $pitch}]]
            return 1
        }
    }
    return 0
}

# Extreme of a piecewise-linear curve over each of count steps of the pitch from start. Below low the
# curve is replaced by lowValue, above high by highValue. Every vertex inside a step counts, so the
# result is exact for the curve's straight segments.
proc nested::steps {xs ys start count mode low lowValue high highValue} {
    variable pitch
    set last [expr {[llength $xs] - 1}]
    set index 0
    set values {}
    set previous [nested::at $xs $ys $start index $low $lowValue $high $highValue]
    for {set step 1} {$step <= $count} {incr step} {
        set edge [expr {$start + $step * $pitch}]
        set from $index
        set value [nested::at $xs $ys $edge index $low $lowValue $high $highValue]
        set extreme [expr {$mode eq "min" ? min($previous, $value) : max($previous, $value)}]
        for {set vertex $from} {$vertex <= $last && [lindex $xs $vertex] <= $edge} {incr vertex} {
            if {[lindex $xs $vertex] < $edge - $pitch} {
                continue
            }
            set x [lindex $xs $vertex]
            set y [expr {$x < $low ? $lowValue : ($x > $high ? $highValue : [lindex $ys $vertex])}]
            set extreme [expr {$mode eq "min" ? min($extreme, $y) : max($extreme, $y)}]
        }
        lappend values $extreme
        set previous $value
    }
    return $values
}

# Value of the curve at x, with the replacements of nested::steps. indexName holds a segment index
# that only moves forward, since x rises from call to call.
proc nested::at {xs ys x indexName low lowValue high highValue} {
    upvar 1 $indexName index
    set last [expr {[llength $xs] - 1}]
    while {$index < $last - 1 && [lindex $xs $index+1] < $x} {
        incr index
    }
    if {$x < $low} {
        return $lowValue
    }
    if {$x > $high} {
        return $highValue
    }
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs $last]} {
        return [lindex $ys $last]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    if {$x1 == $x0} {
        return [expr {min($y0, $y1)}]
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Sparse table for the extreme of any run of values: level k holds the extreme of 2^k values.
proc nested::table {values mode} {
    set levels [list $values]
    set width 1
    while {2 * $width <= [llength $values]} {
        set below [lindex $levels end]
        set level {}
        set count [expr {[llength $below] - $width}]
        for {set index 0} {$index < $count} {incr index} {
            set a [lindex $below $index]
            set b [lindex $below $index+$width]
            lappend level [expr {$mode eq "min" ? min($a, $b) : max($a, $b)}]
        }
        lappend levels $level
        set width [expr {2 * $width}]
    }
    return $levels
}

proc nested::range {table first count mode} {
    set level 0
    while {(1 << ($level + 1)) <= $count} {
        incr level
    }
    set values [lindex $table $level]
    set a [lindex $values $first]
    set b [lindex $values [expr {$first + $count - (1 << $level)}]]
    return [expr {$mode eq "min" ? min($a, $b) : max($a, $b)}]
}

# Crossings of curve A (points xsA, ysA) and curve B (points xsB, ysB), sorted by x. B's forced y never
# falls, so each A segment is tried only against the B segments that span its own y range.
proc nested::crossings {xsA ysA xsB ysB} {
    # A stable point at a rail sits on the last forced point of one curve, where rounding can leave
    # it a hair outside the other curve's segment. Each curve is held flat for 1% of its sweep past
    # both ends, so such a crossing is still found.
    set reach [expr {0.01 * ([lindex $xsA end] - [lindex $xsA 0])}]
    set xsA [list [expr {[lindex $xsA 0] - $reach}] {*}$xsA [expr {[lindex $xsA end] + $reach}]]
    set ysA [list [lindex $ysA 0] {*}$ysA [lindex $ysA end]]
    set reach [expr {0.01 * ([lindex $ysB end] - [lindex $ysB 0])}]
    set ysB [list [expr {[lindex $ysB 0] - $reach}] {*}$ysB [expr {[lindex $ysB end] + $reach}]]
    set xsB [list [lindex $xsB 0] {*}$xsB [lindex $xsB end]]

    set found {}
    set lastA [expr {[llength $xsA] - 1}]
    set lastB [expr {[llength $ysB] - 1}]
    for {set a 0} {$a < $lastA} {incr a} {
        set ax1 [lindex $xsA $a]
        set ay1 [lindex $ysA $a]
        set ax2 [lindex $xsA $a+1]
        set ay2 [lindex $ysA $a+1]
        set low [expr {min($ay1, $ay2)}]
        set high [expr {max($ay1, $ay2)}]

        # first B segment that reaches low
        set first 0
        set last $lastB
        while {$first < $last} {
            set middle [expr {($first + $last) / 2}]
            if {[lindex $ysB $middle] < $low} {
                set first [expr {$middle + 1}]
            } else {
                set last $middle
            }
        }
        for {set b [expr {max($first - 1, 0)}]} {$b < $lastB && [lindex $ysB $b] <= $high} {incr b} {
            set bx1 [lindex $xsB $b]
            set by1 [lindex $ysB $b]
            set bx2 [lindex $xsB $b+1]
            set by2 [lindex $ysB $b+1]
            set denominator [expr {($ax2 - $ax1) * ($by2 - $by1) - ($ay2 - $ay1) * ($bx2 - $bx1)}]
            if {$denominator == 0.0} {
                continue
            }
            set t [expr {(($bx1 - $ax1) * ($by2 - $by1) - ($by1 - $ay1) * ($bx2 - $bx1)) / $denominator}]
            set u [expr {(($bx1 - $ax1) * ($ay2 - $ay1) - ($by1 - $ay1) * ($ax2 - $ax1)) / $denominator}]
            if {$t >= -1e-12 && $t <= 1 + 1e-12 && $u >= -1e-12 && $u <= 1 + 1e-12} {
                lappend found [list [expr {$ax1 + $t * ($ax2 - $ax1)}] [expr {$ay1 + $t * ($ay2 - $ay1)}]]
            }
        }
    }

    # a crossing at a shared vertex is found once per segment
    set unique {}
    foreach point [lsort -real -index 0 $found] {
        if {[llength $unique] > 0} {
            lassign [lindex $unique end] x y
            if {abs([lindex $point 0] - $x) < 1e-9 && abs([lindex $point 1] - $y) < 1e-9} {
                continue
            }
        }
        lappend unique $point
    }
    return $unique
}
