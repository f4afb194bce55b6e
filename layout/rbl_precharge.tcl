# rbl_precharge, one column wide, drawn under ordinary logic rules; run by `make layout`

set width 3.85
set height 2.4

source layout/draw.tcl

file mkdir build/layout
newcell rbl_precharge

# column lines, as they leave the bitcell
set rbl 1.05
set wbl 1.57
set wblb 3.59

# device: source on the left, drain under RBL
set source 0.62
set gateX 0.835
set diffBottom 0.70
set diffTop 1.54

# well and n-tap under the VDD rail
rect nwell 0 0 $width $height
tapstrip ntap 0.2 3.65 0.305
rect metal1 0 0 $width 0.5

# precharge device, 0.84/0.15
rect pdiff 0.495 $diffBottom 1.175 $diffTop
gate $gateX 0.57 1.92
contacts pdiffc $source 0.95 1.29
contacts pdiffc $rbl 0.95 1.29
rect li [expr {$source - 0.085}] 0.22 [expr {$source + 0.085}] 1.0

# PCHB across, on the gate contact
polypad $gateX 1.92
cut mcon $gateX 1.92
rect metal1 0 1.79 $width 2.05

# drain up to RBL
cut mcon $rbl 1.12
rect metal1 [expr {$rbl - 0.13}] 0.95 [expr {$rbl + 0.13}] 1.29
via $rbl 1.12

# metal2 column lines, edge to edge
foreach x [list $rbl $wbl $wblb] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# ports in the order of the schematic
pin PCHB metal1 0 1.79 $width 2.05 1 signal
pin RBL metal2 [expr {$rbl - 0.13}] 0 [expr {$rbl + 0.13}] $height 2 signal
pin WBL metal2 [expr {$wbl - 0.13}] 0 [expr {$wbl + 0.13}] $height 3 signal
pin WBLB metal2 [expr {$wblb - 0.13}] 0 [expr {$wblb + 0.13}] $height 4 signal
pin VDD metal1 0 0 $width 0.5 5 power

# write
writecell rbl_precharge
