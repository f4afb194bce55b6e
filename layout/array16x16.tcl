# array16x16: bitcell8t tiled 16 by 16; run by `make layout` after the cell

# cell pitch and the cell's own line positions, as drawn in layout/bitcell8t.tcl
set width 3.85
set height 3.21
set rows 16
set columns 16
set wordlines {WWL {1.235 1.465} RWL {1.655 1.885}}
set bitlines {WBL 1.57 WBLB 3.59 RBL 1.05}

source layout/draw.tcl

file mkdir build/layout
addpath build/layout
load array16x16 -silent
select top cell
erase *

# Odd rows are flipped, so each pair of rows shares its VDD rail and n-well and each pair of
# neighbouring pairs shares a VSS rail. Columns repeat without a flip, since the n-wells stay apart.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width}]
        set y [expr {$row * $height}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell bitcell8t
        if {$row % 2} {
            upsidedown
        }
        identify Xcell_${row}_$column
        select clear
    }
}

# Supply straps past the far column. Without them the eight VDD rails and nine VSS rails
# would each be a separate net.
set right [expr {$columns * $width}]
set vddStrap [list [expr {$right + 0.30}] [expr {$right + 0.70}]]
set vssStrap [list [expr {$right + 1.00}] [expr {$right + 1.40}]]
set top [expr {$rows * $height}]
rect metal2 [lindex $vddStrap 0] [expr {$height - 0.42}] [lindex $vddStrap 1] [expr {$top - $height + 0.42}]
rect metal2 [lindex $vssStrap 0] 0 [lindex $vssStrap 1] $top
for {set edge 0} {$edge <= $rows} {incr edge} {
    set y [expr {$edge * $height}]
    if {$edge % 2} {
        set strap $vddStrap
        set low [expr {$y - 0.42}]
        set high [expr {$y + 0.42}]
    } else {
        set strap $vssStrap
        set low [expr {max(0, $y - 0.375)}]
        set high [expr {min($top, $y + 0.375)}]
    }
    set middle [expr {($low + $high) / 2}]
    rect metal1 $right $low [lindex $strap 1] $high
    rect via1 [expr {[lindex $strap 0] + 0.07}] [expr {$middle - 0.13}] [expr {[lindex $strap 1] - 0.07}] [expr {$middle + 0.13}]
}

# ports: wordlines on the left edge, bitlines on the bottom edge, in the schematic's order
set index 1
foreach {name band} $wordlines {
    for {set row 0} {$row < $rows} {incr row} {
        lassign $band low high
        if {$row % 2} {
            set y1 [expr {($row + 1) * $height - $high}]
            set y2 [expr {($row + 1) * $height - $low}]
        } else {
            set y1 [expr {$row * $height + $low}]
            set y2 [expr {$row * $height + $high}]
        }
        pin $name$row metal1 0 $y1 0.5 $y2 $index signal
        incr index
    }
}
foreach {name offset} $bitlines {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width + $offset}]
        pin $name$column metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5 $index signal
        incr index
    }
}
pin VDD metal2 [lindex $vddStrap 0] [expr {$height - 0.42}] [lindex $vddStrap 1] [expr {$height + 0.42}] $index power
pin VSS metal2 [lindex $vssStrap 0] 0 [lindex $vssStrap 1] 0.375 [incr index] ground

# write
cd build/layout
save array16x16
gds write array16x16
cd ../..
quit -noprompt
