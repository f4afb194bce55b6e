# array16x16: the core of bitcells, dummy row, replica column and supply straps; run by `make layout`

# cell pitch and the cell's own line positions, as drawn in layout/bitcell8t.tcl
set width 3.85
set height 3.21
set rows 16
set columns 16
set wordlines {WWL {1.235 1.465} RWL {1.655 1.885}}
set bitlines {WBL 1.57 WBLB 3.59 RBL 1.05}

# Strap columns carry a metal2 VDD and VSS strap each, 0.15 um in from their edges.
set strapWidth 1.8
set vddStrap {0.15 0.75}
set vssStrap {1.05 1.65}

# The edge rails add to the cells' own rails the width of a mirrored cell's rail, so the first and
# last rows see the same rail as every shared inner one.
set bottomRail 0.375
set topRail 0.42

source layout/draw.tcl

file mkdir build/layout
addpath build/layout
load array16x16 -silent
select top cell
erase *

# Columns 0 to 15 hold the array, column 16 the replica column. Strap columns sit at the left edge,
# between columns 7 and 8, between column 15 and the replica column, and past the replica column.
proc columnX {column} {
    global width strapWidth
    set straps [expr {1 + ($column >= 8) + ($column >= 16)}]
    expr {$straps * $strapWidth + $column * $width}
}
set straps [list 0 [expr {[columnX 8] - $strapWidth}] [expr {[columnX 16] - $strapWidth}] [expr {[columnX 16] + $width}]]
set right [expr {[lindex $straps end] + $strapWidth}]
set top [expr {$bottomRail + ($rows + 1) * $height + $topRail}]

proc rowY {row} {
    global bottomRail height
    expr {$bottomRail + $row * $height}
}

# band of a cell line (low and high from the cell's bottom edge) in a row, flipped in odd rows
proc band {row low high} {
    global height
    set bottom [rowY $row]
    if {$row % 2} {
        return [list [expr {$bottom + $height - $high}] [expr {$bottom + $height - $low}]]
    }
    return [list [expr {$bottom + $low}] [expr {$bottom + $high}]]
}

# Odd rows are flipped, so each pair of rows shares its VDD rail and n-well and each pair of
# neighbouring pairs shares a VSS rail. The dummy row (row 16) is not flipped and shares the VSS
# rail of row 15. Columns repeat without a flip, since the n-wells stay apart.
proc place {cell name row column} {
    set x [columnX $column]
    set y [rowY $row]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$row % 2} {
        upsidedown
    }
    identify $name
    select clear
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place bitcell8t Xcell_${row}_$column $row $column
    }
    place bitcell8t_replica Xreplica_${row}_$columns $row $columns
}
for {set column 0} {$column < $columns} {incr column} {
    place bitcell8t_dummy Xdummy_${rows}_$column $rows $column
}
place bitcell8t_replica_cell Xreplica_${rows}_$columns $rows $columns

# edge rails, VSS below row 0 and VDD above the dummy row
rect metal1 0 0 $right $bottomRail
rect metal1 0 [expr {$top - $topRail}] $right $top

# Strap columns: the cells' rails run across each of them with vias onto the matching strap.
# Even row edges are VSS rails and odd ones VDD rails.
foreach strap $straps {
    set vdd [list [expr {$strap + [lindex $vddStrap 0]}] [expr {$strap + [lindex $vddStrap 1]}]]
    set vss [list [expr {$strap + [lindex $vssStrap 0]}] [expr {$strap + [lindex $vssStrap 1]}]]
    rect metal2 [lindex $vdd 0] 0 [lindex $vdd 1] $top
    rect metal2 [lindex $vss 0] 0 [lindex $vss 1] $top
    for {set edge 0} {$edge <= $rows + 1} {incr edge} {
        set y [rowY $edge]
        if {$edge % 2} {
            set low [expr {$y - 0.42}]
            set high [expr {$y + 0.42}]
            set via $vdd
        } else {
            set low [expr {$y - 0.375}]
            set high [expr {$y + 0.375}]
            set via $vss
        }
        rect metal1 $strap $low [expr {$strap + $strapWidth}] $high
        rect via1 [lindex $via 0] $low [lindex $via 1] $high
    }
}

# Wordlines through the strap columns: the real rows through the left and middle ones, the dummy
# row also through the one before the replica column to reach the replica cell.
foreach {name line} $wordlines {
    lassign $line low high
    for {set row 0} {$row <= $rows} {incr row} {
        set crossed [lrange $straps 0 [expr {$row == $rows ? 2 : 1}]]
        lassign [band $row $low $high] y1 y2
        foreach strap $crossed {
            rect metal1 $strap $y1 [expr {$strap + $strapWidth}] $y2
        }
    }
}

# Bitlines down through the bottom rail to the core's edge. The replica column's RBL is DRBL; its
# WBL is tied to the VDD rail on the top edge and its WBLB to the VSS rail on the bottom edge.
set bottom [rowY 0]
for {set column 0} {$column <= $columns} {incr column} {
    foreach {name offset} $bitlines {
        if {$column == $columns && $name eq "WBL"} {
            continue
        }
        set x [expr {[columnX $column] + $offset}]
        rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $bottom
    }
}
set replica [columnX $columns]
set wbl [expr {$replica + [dict get $bitlines WBL]}]
set edge [rowY [expr {$rows + 1}]]
rect metal2 [expr {$wbl - 0.13}] [expr {$edge - 0.215}] [expr {$wbl + 0.13}] $top
rect via1 [expr {$wbl - 0.13}] [expr {$edge - 0.13}] [expr {$wbl + 0.13}] [expr {$edge + 0.13}]
set wblb [expr {$replica + [dict get $bitlines WBLB]}]
rect via1 [expr {$wblb - 0.13}] [expr {$bottom - 0.13}] [expr {$wblb + 0.13}] [expr {$bottom + 0.13}]

# The dummy row's cells and the replica column's cells each have the same connections as the rest
# of their row or column, so the storage nodes are named here for the stored states to reach them.
# Each name sits on a copy of the node's metal1 pad, because Magic labels only paint of its own cell.
proc node {name row column x y} {
    global height
    if {$row % 2} {
        set y [expr {$height - $y}]
    }
    set x [expr {[columnX $column] + $x}]
    set y [expr {[rowY $row] + $y}]
    rect metal1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    label $name c metal1
}
for {set column 0} {$column < $columns} {incr column} {
    node q_${rows}_$column $rows $column 2.0 0.865
    node qb_${rows}_$column $rows $column 3.16 0.865
}
for {set row 0} {$row < $rows} {incr row} {
    node q_${row}_$columns $row $columns 2.0 0.865
    node qb_${row}_$columns $row $columns 3.16 0.865
}

# ports in the schematic's order: wordlines on the left edge, bitlines on the bottom edge
set index 1
foreach {name line} $wordlines {
    lassign $line low high
    for {set row 0} {$row < $rows} {incr row} {
        lassign [band $row $low $high] y1 y2
        pin $name$row metal1 0 $y1 0.5 $y2 $index signal
        incr index
    }
}
foreach {name offset} $bitlines {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {[columnX $column] + $offset}]
        pin $name$column metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $bottom $index signal
        incr index
    }
}
foreach {name line} $wordlines {
    lassign [band $rows {*}$line] y1 y2
    pin D$name metal1 0 $y1 0.5 $y2 $index signal
    incr index
}
set drbl [expr {$replica + [dict get $bitlines RBL]}]
pin DRBL metal2 [expr {$drbl - 0.13}] 0 [expr {$drbl + 0.13}] $bottom $index signal

# Supply pins on the two edges that face the periphery: on the left edge the rails at the first
# VDD and second VSS row edge, on the bottom edge the middle strap column's straps. Each net's two
# pins share one port.
set middle [lindex $straps 1]
set vdd [incr index]
set vss [incr index]
set y [rowY 1]
pin VDD metal1 0 [expr {$y - 0.42}] 0.5 [expr {$y + 0.42}] $vdd power
set y [rowY 2]
pin VSS metal1 0 [expr {$y - 0.375}] 0.5 [expr {$y + 0.375}] $vss ground
pin VDD metal2 [expr {$middle + [lindex $vddStrap 0]}] 0 [expr {$middle + [lindex $vddStrap 1]}] $bottom $vdd power
pin VSS metal2 [expr {$middle + [lindex $vssStrap 0]}] 0 [expr {$middle + [lindex $vssStrap 1]}] $bottom $vss ground

# write
writecell array16x16
