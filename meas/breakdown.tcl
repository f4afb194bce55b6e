# Breakdown spot size that halves the hold SNM

namespace eval breakdown {}

# sizes: spot sizes K in increasing order, margins: the SNM at each, fresh: the SNM with no spot.
# Returns the K at which the SNM first falls to half of fresh, interpolated in log K.
proc breakdown::halving {sizes margins fresh} {
    if {![string is double -strict $fresh] || $fresh <= 0} {
        error "breakdown: the spot-free SNM is $fresh, not positive"
    }
    if {[llength $sizes] != [llength $margins] || [llength $sizes] < 2} {
        error "breakdown: needs two or more sizes, each with its SNM"
    }
    set half [expr {$fresh / 2.0}]
    set previousSize ""
    set previousMargin $fresh
    foreach size $sizes margin $margins {
        if {![string is double -strict $size] || $size <= 0 || ![string is double -strict $margin]} {
            error "breakdown: bad point (K = $size, SNM = $margin)"
        }
        if {$previousSize ne "" && $size <= $previousSize} {
            error "breakdown: spot sizes must rise ($previousSize then $size)"
        }
        if {$margin <= $half} {
            if {$previousSize eq ""} {
                error "breakdown: the smallest spot (K = $size) already halves the SNM, so the sweep must start lower"
            }
            set fraction [expr {($previousMargin - $half) / ($previousMargin - $margin)}]
            return [expr {exp(log($previousSize) + $fraction * (log($size) - log($previousSize)))}]
        }
        set previousSize $size
        set previousMargin $margin
    }
    error "breakdown: the SNM never fell to half ($half) up to K = $previousSize"
}

# Spot current at the supply: K * VDD^exponent (5 for a breakdown spot, 1 for a resistor).
proc breakdown::current {size vdd {exponent 5}} {
    return [expr {$size * pow($vdd, $exponent)}]
}
