# read_sense, one column wide, drawn under ordinary logic rules; run by `make layout`

set width 3.85
set height 11.1

source layout/draw.tcl

newcell read_sense

# Three tiers share their rails: the SEB, LF and Q inverters at the bottom, the latch's two
# tristates around LB in the middle, and the RBL inverter with its keeper at the top. Metal2
# carries the nets between the tiers, and D passes straight through.

# metal2 tracks
set rbl 1.05
set data 2.6
set qLine 2.20
set soLine 0.30
set seLine 0.50
set vssStrap 0.90
set vddStrap 3.50
set lbLine 1.335
set sebLine 1.95
set lfLine 3.05

# rails, taps and wells
tapstrip ptap 0.2 3.65 0.26
rect metal1 0 0 $width 0.42
tapstrip ntap 0.2 3.65 3.44
rect metal1 0 3.19 $width 3.69
tapstrip ptap 0.2 3.65 7.415
rect metal1 0 7.165 $width 7.665
tapstrip ntap 0.2 3.65 10.74
# The top VDD rail stays 0.14 um below the edge, because write_driver above ends in VSS.
rect metal1 0 10.46 $width 10.96
rect nwell 0 2.02 $width 4.86
rect nwell 0 9.16 $width 11.05

# output tier
# n-row 0.655 to 1.075, p-row up to 3.04; Q's pull-up is 0.84 wide, the others 0.42
set seb 0.35
set gateE 0.565
set vddE 0.78
set lf 1.30
set gateF 1.515
set vddFO 1.755
set gateO 1.995
set q 2.21

rect ndiff 0.225 0.655 0.905 1.075
rect ndiff 1.175 0.655 2.335 1.075
rect pdiff 0.225 2.62 0.905 3.04
rect pdiff 1.175 2.62 2.335 3.04
rect pdiff 1.67 2.2 2.335 3.04
foreach x [list $gateE $gateF $gateO] {
    gate $x 0.525 3.17
}
foreach x [list $seb $vddE $lf $vddFO $q] {
    contacts ndiffc $x 0.865 0.865
}
foreach x [list $seb $vddE $lf $vddFO] {
    contacts pdiffc $x 2.83 2.83
}
contacts pdiffc $q 2.41 2.75
foreach x [list $vddE $vddFO] {
    rect li [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 1.0
    rect li [expr {$x - 0.085}] 2.7 [expr {$x + 0.085}] 3.525
}
foreach x [list $seb $lf $q] {
    rect li [expr {$x - 0.085}] 0.70 [expr {$x + 0.085}] 2.995
}

# SE to the SEB inverter, its contact right of the gate to clear SEB
polypad [expr {$gateE + 0.13}] 1.85
cut mcon [expr {$gateE + 0.13}] 1.85
rect metal1 0.34 1.72 0.84 1.98
via $seLine 1.85

# LB to the LF and Q inverters through one poly bridge
rect poly [expr {$gateF - 0.075}] 1.685 [expr {$gateO + 0.075}] 2.015
polypad $vddFO 1.85
cut mcon $vddFO 1.85
rect metal1 1.175 1.72 1.90 1.98
via $lbLine 1.85

# SEB up to the latch
cut mcon $seb 1.40
rect metal1 0.205 1.27 2.11 1.53
via $sebLine 1.40

# LF up to the latch
cut mcon $lf 2.83
rect metal1 1.155 2.70 3.21 2.96
via $lfLine 2.83

# Q down to the bottom edge
cut mcon $q 0.865
rect metal1 2.04 0.735 2.36 0.995
via $qLine 0.865
rect metal2 [expr {$qLine - 0.13}] 0 [expr {$qLine + 0.13}] 1.025

# latch tier
# p-row 3.84 up (input tristate 0.84 wide, hold tristate 0.42), n-row 6.60 to 7.02; poly contacts
# on three levels between them, 0.65 um apart for the NPC spacing. The middle gates are cut: the
# input tristate takes SEB below and SE above, the hold tristate SE below and SEB above.
set supplyL 0.40
set gateI1 0.615
set gateI2 1.095
set lb 1.335
set gateH2 1.575
set gateH1 2.055
set supplyR 2.27
set level1 5.0
set level2 5.65
set level3 6.30

rect pdiff 0.275 3.84 1.42 4.68
rect pdiff 1.21 3.84 2.395 4.26
rect ndiff 0.275 6.60 2.395 7.02
gate $gateI1 3.71 7.15
gate $gateH1 3.71 7.15
gate $gateI2 3.71 [expr {$level2 + 0.075}]
gate $gateI2 [expr {$level3 - 0.165}] 7.15
gate $gateH2 3.71 [expr {$level1 + 0.165}]
gate $gateH2 [expr {$level2 - 0.165}] 7.15
contacts pdiffc $supplyL 4.05 4.39
contacts pdiffc $lb 4.05 4.05
contacts pdiffc $supplyR 4.05 4.05
foreach x [list $supplyL $lb $supplyR] {
    contacts ndiffc $x 6.81 6.81
}
foreach x [list $supplyL $supplyR] {
    rect li [expr {$x - 0.085}] 3.355 [expr {$x + 0.085}] 4.0
    rect li [expr {$x - 0.085}] 6.9 [expr {$x + 0.085}] 7.5
}

# LB contacts on metal2, which carries LB down to the output tier
foreach y {4.05 6.81} {
    cut mcon $lb $y
    via $lb $y
    rect metal1 [expr {$lb - 0.13}] [expr {$y - 0.16}] [expr {$lb + 0.13}] [expr {$y + 0.16}]
}

# SE across on level 1, to the input tristate's upper gate and the hold tristate's lower gate
rect metal1 0 [expr {$level1 - 0.13}] $width [expr {$level1 + 0.13}]
polypad $gateH2 $level1
cut mcon $gateH2 $level1
polypad $gateI2 $level3
rect li [expr {$gateI2 - 0.085}] [expr {$level1 - 0.085}] [expr {$gateI2 + 0.085}] $level3
cut mcon $gateI2 $level1
via $seLine $level1

# SEB on level 2, on a bridge from the input tristate's lower gate to the hold tristate's upper one
rect poly [expr {$gateI2 - 0.075}] [expr {$level2 - 0.075}] $gateH2 [expr {$level2 + 0.075}]
polypad $gateH2 $level2
cut mcon $gateH2 $level2
rect metal1 1.43 [expr {$level2 - 0.13}] 2.11 [expr {$level2 + 0.13}]
via $sebLine $level2

# SO on level 2, LF on level 3
polypad $gateI1 $level2
cut mcon $gateI1 $level2
rect metal1 0.14 [expr {$level2 - 0.13}] 0.76 [expr {$level2 + 0.13}]
via $soLine $level2
polypad $gateH1 $level3
cut mcon $gateH1 $level3
rect metal1 1.91 [expr {$level3 - 0.13}] 3.21 [expr {$level3 + 0.13}]
via $lfLine $level3

# sense tier
# n-row 7.81 to 8.23, p-row 9.34 to 10.34; the keeper (0.42/1.0) shares the inverter's VDD contact
set rblDrain 0.45
set vddS 1.73
set gateS 1.99
set so 2.205
set levelS 8.52
set levelK 9.02

rect ndiff 1.65 7.81 2.33 8.23
rect pdiff 0.325 9.92 2.33 10.34
rect pdiff 1.665 9.34 2.33 10.34
gate $gateS 7.68 10.47
rect poly 0.59 9.79 1.59 10.47
contacts ndiffc 1.775 8.02 8.02
contacts ndiffc $so 8.02 8.02
contacts pdiffc $rblDrain 10.13 10.13
contacts pdiffc $vddS 10.13 10.13
contacts pdiffc $so 9.58 9.92
rect li 1.69 7.5 1.86 8.1
rect li [expr {$vddS - 0.085}] 10.05 [expr {$vddS + 0.085}] 10.825
rect li [expr {$so - 0.085}] 7.855 [expr {$so + 0.085}] 10.085

# RBL: keeper drain and inverter gate, whose contact sits left of the gate to clear SO
polypad [expr {$gateS - 0.13}] $levelS
cut mcon [expr {$gateS - 0.13}] $levelS
rect metal1 0.89 [expr {$levelS - 0.13}] 2.005 [expr {$levelS + 0.13}]
via $rbl $levelS
cut mcon $rblDrain 10.13
rect metal1 0.305 10.0 1.21 10.26
via $rbl 10.13

# SO: keeper gate, through a stub below the keeper, and down to the latch on metal2
rect poly 0.59 [expr {$levelK - 0.165}] 0.86 9.79
polypad 0.725 $levelK
rect li 0.64 [expr {$levelK - 0.085}] 2.29 [expr {$levelK + 0.085}]
cut mcon 1.2 $levelK
rect metal1 0.14 [expr {$levelK - 0.13}] 1.345 [expr {$levelK + 0.13}]
via $soLine $levelK

# metal2 lines
rect metal2 [expr {$rbl - 0.13}] [expr {$levelS - 0.16}] [expr {$rbl + 0.13}] $height
rect metal2 [expr {$data - 0.13}] 0 [expr {$data + 0.13}] $height
rect metal2 [expr {$soLine - 0.13}] [expr {$level2 - 0.16}] [expr {$soLine + 0.13}] [expr {$levelK + 0.16}]
rect metal2 [expr {$seLine - 0.13}] 1.69 [expr {$seLine + 0.13}] [expr {$level1 + 0.16}]
rect metal2 [expr {$lbLine - 0.13}] 1.69 [expr {$lbLine + 0.13}] 6.97
rect metal2 [expr {$sebLine - 0.13}] 1.24 [expr {$sebLine + 0.13}] [expr {$level2 + 0.16}]
rect metal2 [expr {$lfLine - 0.13}] 2.67 [expr {$lfLine + 0.13}] [expr {$level3 + 0.16}]


# the two VSS rails and the two VDD rails joined on metal2
rect metal2 [expr {$vssStrap - 0.07}] 0.05 [expr {$vssStrap + 0.07}] 7.575
rect metal2 [expr {$vddStrap - 0.13}] 3.28 [expr {$vddStrap + 0.13}] 10.86
foreach y {0.21 7.415} {
    via $vssStrap $y
    rect metal2 [expr {$vssStrap - 0.13}] [expr {$y - 0.16}] [expr {$vssStrap + 0.13}] [expr {$y + 0.16}]
}
foreach y {3.44 10.70} {
    via $vddStrap $y
    rect metal2 [expr {$vddStrap - 0.13}] [expr {$y - 0.16}] [expr {$vddStrap + 0.13}] [expr {$y + 0.16}]
}

# latch nodes that the benches set or read
box [expr {$lbLine - 0.13}]um 1.69um [expr {$lbLine + 0.13}]um 6.97um
label LB c metal2
box [expr {$lfLine - 0.13}]um 2.67um [expr {$lfLine + 0.13}]um [expr {$level3 + 0.16}]um
label LF c metal2

# ports in the order of the schematic
pin RBL metal2 [expr {$rbl - 0.13}] [expr {$levelS - 0.16}] [expr {$rbl + 0.13}] $height 1 signal
pin SE metal1 0 [expr {$level1 - 0.13}] $width [expr {$level1 + 0.13}] 2 signal
pin Q metal2 [expr {$qLine - 0.13}] 0 [expr {$qLine + 0.13}] 1.025 3 signal
pin D metal2 [expr {$data - 0.13}] 0 [expr {$data + 0.13}] $height 4 signal
pin SO metal1 0.14 [expr {$levelK - 0.13}] 1.345 [expr {$levelK + 0.13}] 5 signal
pin VDD metal1 0 10.46 $width 10.96 6 power
pin VSS metal1 0 0 $width 0.42 7 ground

# write
writecell read_sense
