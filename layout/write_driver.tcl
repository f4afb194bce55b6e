# write_driver, one column wide, drawn under ordinary logic rules; run by `make layout`

set width 3.85
set height 5.0

source layout/draw.tcl

file mkdir build/layout
newcell write_driver

# column lines, as they leave the bitcell, and D down to the bottom edge
set rbl 1.05
set wbl 1.57
set wblb 3.59
set data 2.6

# Gate columns from the left: the data inverter, the WBL NAND (DB, WDEN) and the WBLB NAND
# (WDEN, D). Each NAND has its series pair in the n-row with the bitline on the inner side, so the
# two WDEN gates face each other and share one poly bridge.
set gateD 0.535
set gateDB 1.485
set gateEnL 1.915
set gateEnR 2.865
set gateDR 3.295
# contact columns; the supply ones take VSS in the n-row and VDD in the p-row
set supplyL 0.32
set db 0.75
set supplyM 1.27
set wblP 1.70
set wblN 2.13
set vddMid 2.39
set wblbN 2.65
set wblbP 3.08
set supplyR 3.51

# rows: n-devices above the VSS rail, p-devices below the VDD rail, poly contacts between
set nBottom 0.655
set nTop 2.335
set pBottom 3.40
set pTop 4.24
set contactRow 2.61

# p-tap, n-well and n-tap
tapstrip ptap 0.2 3.65 0.26
rect metal1 0 0 $width 0.42
rect nwell 0 3.22 $width $height
tapstrip ntap 0.2 3.65 4.635
rect metal1 0 4.5 $width $height

# diffusions: the data inverter's n-device is 0.42 wide, the NAND n-devices 1.68
rect ndiff 0.195 $nBottom 0.875 1.075
rect ndiff 1.145 $nBottom 2.255 $nTop
rect ndiff 2.525 $nBottom 3.635 $nTop
rect pdiff 0.195 $pBottom 0.875 $pTop
rect pdiff 1.145 $pBottom 3.635 $pTop

# gates through both rows
foreach x [list $gateD $gateDB $gateEnL $gateEnR $gateDR] {
    gate $x 0.525 4.37
}

# n-row contacts
contacts ndiffc $supplyL 0.865 0.865
contacts ndiffc $db 0.865 0.865
foreach x [list $supplyM $wblN $wblbN $supplyR] {
    contacts ndiffc $x 0.84 1.86
}
foreach x [list $supplyL $supplyM $supplyR] {
    rect li [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 1.0
}

# p-row contacts
foreach x [list $supplyL $db $supplyM $wblP $vddMid $wblbP $supplyR] {
    contacts pdiffc $x 3.65 3.99
}
foreach x [list $supplyL $supplyM $vddMid $supplyR] {
    rect li [expr {$x - 0.085}] 3.6 [expr {$x + 0.085}] 4.72
}

# DB from the inverter's drains to the WBL NAND's gate
rect li [expr {$db - 0.085}] 0.70 [expr {$db + 0.085}] 4.155
rect li [expr {$db - 0.085}] 2.525 [expr {$gateDB + 0.085}] 2.695
polypad $gateDB $contactRow

# D to the inverter and the WBLB NAND; the inverter's contact sits left of its gate to clear DB
polypad [expr {$gateD - 0.13}] $contactRow
polypad $gateDR $contactRow
cut mcon [expr {$gateD - 0.13}] $contactRow
cut mcon $gateDR $contactRow
rect metal1 0.26 2.48 3.44 2.74
via $data $contactRow
rect metal2 [expr {$data - 0.13}] 0 [expr {$data + 0.13}] 2.77

# WDEN across, on the bridge between the two WDEN gates
rect poly [expr {$gateEnL - 0.075}] [expr {$contactRow - 0.165}] [expr {$gateEnR + 0.075}] [expr {$contactRow + 0.165}]
polypad $vddMid $contactRow
rect li [expr {$vddMid - 0.085}] $contactRow [expr {$vddMid + 0.085}] 3.095
cut mcon $vddMid 3.01
rect metal1 0 2.88 $width 3.14

# bitline drains up to metal2
cut mcon $wblN 1.35
rect metal1 1.41 1.22 2.275 1.48
via $wbl 1.35
cut mcon $wblbN 1.35
rect metal1 2.505 1.22 3.75 1.48
via $wblb 1.35
cut mcon $wblP 3.82
rect metal1 1.41 3.69 1.845 3.95
via $wbl 3.82
cut mcon $wblbP 3.82
rect metal1 2.935 3.69 3.75 3.95
via $wblb 3.82

# metal2: RBL passes through, the write bitlines come down to their lowest via
rect metal2 [expr {$rbl - 0.13}] 0 [expr {$rbl + 0.13}] $height
rect metal2 [expr {$wbl - 0.13}] 1.19 [expr {$wbl + 0.13}] $height
rect metal2 [expr {$wblb - 0.13}] 1.19 [expr {$wblb + 0.13}] $height

# ports in the order of the schematic
pin D metal2 [expr {$data - 0.13}] 0 [expr {$data + 0.13}] 2.77 1 signal
pin WDEN metal1 0 2.88 $width 3.14 2 signal
pin WBL metal2 [expr {$wbl - 0.13}] 1.19 [expr {$wbl + 0.13}] $height 3 signal
pin WBLB metal2 [expr {$wblb - 0.13}] 1.19 [expr {$wblb + 0.13}] $height 4 signal
pin RBL metal2 [expr {$rbl - 0.13}] 0 [expr {$rbl + 0.13}] $height 5 signal
pin VDD metal1 0 4.5 $width $height 6 power
pin VSS metal1 0 0 $width 0.42 7 ground

# write
writecell write_driver
