# Drawing helpers shared by the layout scripts; dimensions in um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# contact cut of 0.17 um centred at (x, y)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# vertical gate poly of the given length, centred on x
proc gate {x y1 y2 {length 0.15}} {
    rect poly [expr {$x - $length / 2}] $y1 [expr {$x + $length / 2}] $y2
}

# via1 centred at (x, y); the metal around it must reach 0.03 um further on two opposite sides
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a column of diffusion contacts at x, 0.34 um apart from y1 up to at most y2, under a local
# interconnect strip that runs 0.08 um past the end cuts
proc contacts {layer x y1 y2} {
    for {set y $y1} {$y <= $y2 + 0.001} {set y [expr {$y + 0.34}]} {
        cut $layer $x $y
        set last $y
    }
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.165}] [expr {$x + 0.085}] [expr {$last + 0.165}]
}

# poly contact at (x, y) with its poly and local interconnect pads
proc polypad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut polycont $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# tap strip with contacts every 0.5 um and local interconnect over it; the tap runs 0.12 um past
# the end contacts
proc tapstrip {tap x1 x2 y} {
    rect $tap $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.205}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        cut ${tap}c $x $y
        cut mcon $x $y
    }
}

# Start an empty cell. The search path is cut to the working folder first, because the kit's
# SRAM macros hold cells of the same names (write_driver among them), and Magic would load one of
# those and later write its GDS in place of the drawing.
proc newcell {name} {
    path search .
    load $name -silent
    box values 0 0 0 0
    select top cell
    erase *
}

# Save the cell and write its GDS into build/layout/, then end the batch run.
proc writecell {name} {
    cd build/layout
    save $name
    gds write $name
    cd ../..
    quit -noprompt
}
