# bitcell8t drawn under ordinary logic rules; run by `make layout`, also for its three variants

# The dummy-row cell (variant dummy) leaves out its bitline vias and ties each pass gate to its own
# node. The replica-column cell (variant replica) cuts its wordlines short and ties them to VSS.
# The replica cell (variant replica_cell) ties its read stack's data gate to VDD instead of Q, so
# that DRBL falls in every read whatever the cell powered up holding.
if {![info exists variant]} {
    set variant ""
}
set cell [expr {$variant eq "" ? "bitcell8t" : "bitcell8t_$variant"}]

set width 3.85
set height 3.21

source layout/draw.tcl

file mkdir build/layout
load $cell -silent
box values 0 0 0 0
select top cell
erase *

# column centres: read stack on the left, then the latch and its write pass gates. Each storage
# node contact sits 0.34 um from the opposite inverter's gate, so that the node's strap clears the
# contact on that gate. The read stack's source faces the cell's left edge and its drain faces
# WBL, so that RBL runs between a VSS shield and its own column's WBL and every coupling of RBL
# lies inside the cell.
set readVss 0.26
set mrd 0.475
set mra 0.835
set rbl 1.05
set wbl 1.57
set pg1 1.785
set q 2.0
set inv1 2.34
set vss 2.58
set inv2 2.82
set qb 3.16
set pg2 3.375
set wblb 3.59

# wells and taps, with 0.12 um of tap past the end contacts
rect nwell 1.695 1.5 3.465 $height
rect ptap 0.135 0.135 3.715 0.385
rect ntap 1.875 2.78 3.285 3.03
foreach x {0.34 1.05 2.58 3.51} {
    cut ptapc $x 0.26
    cut mcon $x 0.26
}
foreach x {2.08 2.58 3.08} {
    cut ntapc $x 2.905
    cut mcon $x 2.905
}
rect li 0.175 0.175 3.675 0.345
rect li 1.915 2.82 3.245 2.99

# diffusions
rect ndiff 0.135 0.655 1.175 1.495
rect ndiff 1.445 0.655 3.715 1.075
rect pdiff 1.875 2.09 3.285 2.51

# read stack gates: MRA bent out to its RWL contact, MRD carried up past it to a contact above
gate $mra 0.525 1.935
rect poly 0.76 1.605 1.04 1.935
gate $mrd 0.525 2.15
rect poly 0.34 2.15 0.61 2.48

# pass gates, bent out over the bitline contacts to WWL
gate $pg1 0.525 1.515
rect poly 1.435 1.185 1.86 1.515
gate $pg2 0.525 1.515
rect poly 3.30 1.185 3.725 1.515

# inverter gates; the pull-ups are 0.18 um long from 0.13 um before the p-diffusion
gate $inv1 0.525 1.96
rect poly 2.205 1.605 2.475 1.935
gate $inv1 1.935 2.64 0.18
gate $inv2 0.525 1.96
rect poly 2.685 1.185 2.955 1.515
gate $inv2 1.96 2.64 0.18

# poly contacts: RWL, MRD gate, WWL at both pass gates, and the cross-coupled gates
cut polycont 0.905 1.77
cut polycont $mrd 2.315
cut polycont $wbl 1.35
cut polycont $wblb 1.35
cut polycont $inv1 1.77
cut polycont $inv2 1.35

# diffusion contacts
foreach x [list $rbl $readVss] {
    cut ndiffc $x 0.82
    cut ndiffc $x 1.16
}
foreach x [list $wbl $q $vss $qb $wblb] {
    cut ndiffc $x 0.865
}
foreach x [list $q $vss $qb] {
    cut pdiffc $x 2.30
}

# bitline landings and the two VSS sources down to the p-tap
rect li 0.175 0.175 0.345 1.325
rect li 0.965 0.655 1.135 1.325
rect li 1.405 0.78 1.735 0.95
rect li 2.495 0.175 2.665 1.03
rect li 3.425 0.78 3.755 0.95

# storage nodes from pull-down to pull-up, and the pull-up source up to the n-tap
rect li 1.915 0.70 2.085 2.465
rect li 3.075 0.70 3.245 2.465
rect li 2.495 2.135 2.665 2.99

# wordline contacts
rect li 0.735 1.685 1.075 1.855
rect li 1.465 1.185 1.675 1.515
rect li 3.485 1.185 3.695 1.515

# Q to the MRD gate and the QB side gates, QB to the Q side gates
if {$variant eq "replica_cell"} {
    rect li 0.31 2.23 0.64 2.40
    rect li 0.365 2.23 0.585 3.0
    cut mcon 0.475 2.905
} else {
    rect li 0.31 2.23 2.085 2.40
}
rect li 1.915 1.265 2.905 1.435
rect li 2.735 1.185 2.905 1.515
rect li 2.255 1.685 3.245 1.855
rect li 2.255 1.605 2.425 1.935

# metal1: rails and wordlines across, bitline landings and the storage node pads
rect metal1 0 0 $width 0.375
rect metal1 0 2.79 $width $height
if {$variant eq "replica"} {
    rect metal1 0.14 1.235 3.75 1.465
    rect metal1 0.14 1.655 3.75 1.885
    rect metal1 0.14 0 0.40 1.885
} else {
    rect metal1 0 1.235 $width 1.465
    rect metal1 0 1.655 $width 1.885
}
cut mcon 0.905 1.77
cut mcon $wbl 1.35
cut mcon $wblb 1.35
foreach x [list $rbl $wbl $wblb] {
    rect metal1 [expr {$x - 0.13}] 0.695 [expr {$x + 0.13}] 1.035
    cut mcon $x 0.865
}
foreach x [list $q $qb] {
    rect metal1 [expr {$x - 0.115}] 0.675 [expr {$x + 0.115}] 1.055
    cut mcon $x 0.865
}

# metal2 bitlines, and the VSS shield between RBL and the WBLB of the column on the left. The
# shield's via stays 0.115 um off the cell edge, so that it keeps its spacing from the via of the
# mirrored row below. RBL and WBL narrow to 0.14 um on the far sides of their vias, 0.5 um apart,
# because a read of 1 swings RBL rail to rail beside a WBL that must stay within 160 mV of VDD.
set lines [dict create $rbl [list [expr {$rbl - 0.13}] [expr {$rbl + 0.01}]] \
    $wbl [list [expr {$wbl - 0.01}] [expr {$wbl + 0.13}]] \
    $wblb [list [expr {$wblb - 0.13}] [expr {$wblb + 0.13}]]]
dict for {x extent} $lines {
    rect metal2 [lindex $extent 0] 0 [lindex $extent 1] $height
    if {$variant ne "dummy"} {
        rect metal2 [expr {$x - 0.13}] 0.65 [expr {$x + 0.13}] 1.08
        rect via1 [expr {$x - 0.13}] 0.735 [expr {$x + 0.13}] 0.995
    }
}
rect metal2 [expr {$readVss - 0.13}] 0 [expr {$readVss + 0.13}] $height
rect via1 [expr {$readVss - 0.13}] 0.115 [expr {$readVss + 0.13}] 0.375

# dummy row: each write pass gate's bitline landing joined to its own storage node
if {$variant eq "dummy"} {
    rect metal1 [expr {$wbl - 0.13}] 0.695 [expr {$q + 0.115}] 1.035
    rect metal1 [expr {$qb - 0.115}] 0.695 [expr {$wblb + 0.13}] 1.035
}

# ports in the order of the schematic
set index 1
if {$variant ne "replica"} {
    pin WWL metal1 0 1.235 $width 1.465 $index signal
    pin RWL metal1 0 1.655 $width 1.885 [incr index] signal
    incr index
}
foreach {name x} [list WBL $wbl WBLB $wblb RBL $rbl] {
    lassign [dict get $lines $x] left right
    pin $name metal2 $left 0 $right $height $index signal
    incr index
}
pin Q metal1 [expr {$q - 0.115}] 0.675 [expr {$q + 0.115}] 1.055 $index signal
pin QB metal1 [expr {$qb - 0.115}] 0.675 [expr {$qb + 0.115}] 1.055 [incr index] signal
pin VDD metal1 0 2.79 $width $height [incr index] power
pin VSS metal1 0 0 $width 0.375 [incr index] ground

# write
writecell $cell
