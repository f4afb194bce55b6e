# assembly16x16: the core with its row-driver column on the left and its periphery row below;
# run by `make layout`

source layout/draw.tcl

newcell assembly16x16
addpath build/layout

# core, as drawn by layout/array16x16.tcl
set cellHeight 3.21
set bottomRail 0.375
set topRail 0.42
set rows 16
set columnWidth 3.85
set strapWidth 1.8
set coreHeight 55.365

# row driver, as drawn by layout/wl_driver.tcl
set driverWidth 10.33
set tracks {PA0 0.3 PA1 0.7 PA2 1.1 PA3 1.5 PB0 1.9 PB1 2.3 PB2 2.7 PB3 3.1}
set enables {WEN 3.715 REN 7.115}
set paBarY 0.73
set pbBarY 1.75

# periphery row, from the core's edge down: rbl_precharge, write_driver, read_sense
set leaves {rbl_precharge 2.4 write_driver 5.0 read_sense 11.1}
set rowHeight 18.5

proc place {cell name x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$flip} {
        upsidedown
    }
    identify $name
    select clear
}

place array16x16 Xarray 0 0

# Row drivers beside rows 0 to 15 and the dummy row, flipped with the rows. Each row takes
# PA(row mod 4) and PB(row div 4) by a via from its track onto its bar.
set driverX [expr {-$driverWidth}]

# height of a point at y in a driver's own frame, in the given row
proc inRow {row y} {
    global bottomRail cellHeight
    set bottom [expr {$bottomRail + $row * $cellHeight}]
    if {$row % 2 && $row < 16} {
        return [expr {$bottom + $cellHeight - $y}]
    }
    return [expr {$bottom + $y}]
}
for {set row 0} {$row <= $rows} {incr row} {
    set name [expr {$row < $rows ? "Xrow$row" : "Xdummy"}]
    set bottom [expr {$bottomRail + $row * $cellHeight}]
    place wl_driver $name $driverX $bottom [expr {$row % 2 && $row < $rows}]
}

# A tap's via is wider than the 0.14 um track, so its metal2 pad runs 0.03 um further along the
# track and its metal1 pad 0.03 um further along the bar, which also covers the first track's via
# at the bar's end.
proc tap {x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via $x $y
}
for {set row 0} {$row < $rows} {incr row} {
    set pa [dict get $tracks PA[expr {$row % 4}]]
    set pb [dict get $tracks PB[expr {$row / 4}]]
    tap [expr {$driverX + $pa}] [inRow $row $paBarY]
    tap [expr {$driverX + $pb}] [inRow $row $pbBarY]
}

# The dummy row's driver is always selected: both bars go up to its VDD rail on metal2 stubs that
# clear every track.
foreach {x y} [list 4.5 $paBarY 4.9 $pbBarY] {
    set stub [expr {$driverX + $x}]
    rect metal2 [expr {$stub - 0.13}] [expr {[inRow $rows $y] - 0.16}] [expr {$stub + 0.13}] [inRow $rows 3.16]
    via $stub [inRow $rows $y]
    via $stub [inRow $rows 3.0]
}

# the core's edge rails carried under and over the driver column, and the tracks down to the edge
rect metal1 $driverX 0 0 $bottomRail
rect metal1 $driverX [expr {$coreHeight - $topRail}] 0 $coreHeight
foreach {name x} $tracks {
    rect metal2 [expr {$driverX + $x - 0.07}] 0 [expr {$driverX + $x + 0.07}] $bottomRail
}
foreach {name x} $enables {
    rect metal2 [expr {$driverX + $x - 0.13}] 0 [expr {$driverX + $x + 0.13}] $bottomRail
}

# Periphery row: a strap slice under each strap column, the column leaves under columns 0 to 15
# and the replica slice under the replica column.
proc columnX {column} {
    global strapWidth columnWidth
    set straps [expr {1 + ($column >= 8) + ($column >= 16)}]
    expr {$straps * $strapWidth + $column * $columnWidth}
}
set straps [list 0 [expr {[columnX 8] - $strapWidth}] [expr {[columnX 16] - $strapWidth}] [expr {[columnX 16] + $columnWidth}]]
set bottom [expr {-$rowHeight}]
foreach x $straps index {0 1 2 3} {
    place strap_slice Xstrap$index $x $bottom
}
for {set column 0} {$column < 16} {incr column} {
    set y 0
    foreach {leaf height} $leaves {
        set y [expr {$y - $height}]
        place $leaf X${leaf}_$column [columnX $column] $y
    }
}
place replica_slice Xreplica [columnX 16] $bottom

# SE ends inside the replica slice, so the last strap slice's piece of it is tied to its VDD strap
# rather than left floating.
via [expr {[lindex $straps 3] + 0.45}] [expr {$bottom + 5.0}]

# The dummy row's and the replica column's cells are alike, so the storage nodes that the stored
# states set are named again here, on copies of their metal1 pads in the top cell.
proc node {name row column x y} {
    set x [expr {[columnX $column] + $x}]
    set y [inRow $row $y]
    rect metal1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    label xarray_$name c metal1
}
for {set column 0} {$column < $rows} {incr column} {
    node q_${rows}_$column $rows $column 2.0 0.865
    node qb_${rows}_$column $rows $column 3.16 0.865
}
for {set row 0} {$row < $rows} {incr row} {
    node q_${row}_$rows $row $rows 2.0 0.865
    node qb_${row}_$rows $row $rows 3.16 0.865
}

# pins: the predecoded tracks and enables on the bottom edge of the driver column, D and Q on the
# bottom edge of the periphery row, the row's enables on its left edge, RDONE below the replica
# slice, and the supplies on every strap slice's straps
set index 1
foreach {name x} $tracks {
    pin $name metal2 [expr {$driverX + $x - 0.07}] 0 [expr {$driverX + $x + 0.07}] $bottomRail $index signal
    incr index
}
foreach {name x} $enables {
    pin $name metal2 [expr {$driverX + $x - 0.13}] 0 [expr {$driverX + $x + 0.13}] $bottomRail $index signal
    incr index
}
for {set column 0} {$column < 16} {incr column} {
    set x [expr {[columnX $column] + 2.6}]
    pin D$column metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}] $index signal
    incr index
}
for {set column 0} {$column < 16} {incr column} {
    set x [expr {[columnX $column] + 2.2}]
    pin Q$column metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}] $index signal
    incr index
}
foreach {name low high} {SE 4.87 5.13 WDEN 13.98 14.24 PCHB 17.89 18.15} {
    pin $name metal1 0 [expr {$bottom + $low}] 0.5 [expr {$bottom + $high}] $index signal
    incr index
}
set x [columnX 16]
pin RDONE metal3 [expr {$x + 2.515}] $bottom [expr {$x + 2.815}] [expr {$bottom + 0.5}] $index signal
set vdd [incr index]
set vss [incr index]
foreach x $straps {
    pin VDD metal2 [expr {$x + 0.15}] $bottom [expr {$x + 0.75}] [expr {$bottom + 0.5}] $vdd power
    pin VSS metal2 [expr {$x + 1.05}] $bottom [expr {$x + 1.65}] [expr {$bottom + 0.5}] $vss ground
}

# write
writecell assembly16x16
