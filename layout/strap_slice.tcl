# strap_slice: the periphery row under a strap column of the core; run by `make layout`

set width 1.8
set height 18.5

source layout/draw.tcl

newcell strap_slice

# The column leaves stack from the bottom: read_sense (11.1 um), write_driver (5.0 um) and
# rbl_precharge (2.4 um). These are their edge-to-edge lines, in the slice's own y.
set vssRails {{0 0.42} {7.165 7.665} {11.1 11.52}}
set vddRails {{3.19 3.69} {10.46 10.96} {15.6 16.6}}
set lines {SE {4.87 5.13} WDEN {13.98 14.24} PCHB {17.89 18.15}}

# straps as in the core's strap columns
set vddStrap {0.15 0.75}
set vssStrap {1.05 1.65}

foreach {rails strap} [list $vssRails $vssStrap $vddRails $vddStrap] {
    foreach rail $rails {
        lassign $rail y1 y2
        rect metal1 0 $y1 $width $y2
        rect via1 [lindex $strap 0] $y1 [lindex $strap 1] $y2
    }
}
foreach {name line} $lines {
    rect metal1 0 [lindex $line 0] $width [lindex $line 1]
}
rect metal2 [lindex $vddStrap 0] 0 [lindex $vddStrap 1] $height
rect metal2 [lindex $vssStrap 0] 0 [lindex $vssStrap 1] $height

# Decoupling nfet between the bottom VSS rail and the VDD rail above it, gate on VDD
tapstrip ptap 0.2 1.6 0.26
rect ndiff 0.305 0.655 1.495 1.495
gate 0.9 0.525 2.065 0.5
foreach x {0.47 1.33} {
    contacts ndiffc $x 0.865 1.205
    rect li [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 1.0
}
polypad 0.9 1.9
cut mcon 0.9 1.9
rect metal1 0.77 1.755 1.03 3.19

# ports: the row's lines, then the straps with every rail
set index 1
foreach {name line} $lines {
    pin $name metal1 0 [lindex $line 0] $width [lindex $line 1] $index signal
    incr index
}
pin VDD metal2 [lindex $vddStrap 0] 0 [lindex $vddStrap 1] $height $index power
pin VSS metal2 [lindex $vssStrap 0] 0 [lindex $vssStrap 1] $height [incr index] ground

# write
writecell strap_slice
