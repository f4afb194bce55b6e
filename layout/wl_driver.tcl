# wl_driver drawn beside one row of the array; run by `make layout`

set width 10.33
set height 3.21

source layout/draw.tcl

# vertical li strip over a contact column
proc strip {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

file mkdir build/layout
load wl_driver -silent
box values 0 0 0 0
select top cell
erase *

# Rows of the drawing: the n-devices stand on the VSS rail and the p-devices hang from the VDD rail.
# Every gate is contacted in the band between them, at the one height where a poly contact clears
# the NAND3's 1.26 um n-stack by 0.19 um and its p-diffusion by 0.235 um. The inverters' p-fingers
# are 0.5 um and start lower, so their own gate contacts sit off to the side of them.
set nBottom 0.655
set nandTop 1.915
set invTop 1.155
set nandPBottom 2.515
set invPBottom 2.475
set nandPTop 2.935
set invPTop 2.975
set band 2.195
set padBottom [expr {$band - 0.165}]
set padTop [expr {$band + 0.165}]
set pContact 2.685
set run 2.94
set gateBottom [expr {$nBottom - 0.13}]
set nandGateTop [expr {$nandPTop + 0.13}]
set invGateTop [expr {$invPTop + 0.13}]

# contact columns and gates, left to right: write inverter, write NAND3, read NAND3, read inverter.
# The inverters' columns are 0.48 apart. The NAND3 gates are 0.68 apart, so that the p-side WN
# strips clear the gate contacts beside them, and WEN and REN sit 0.39 from the WN column to clear
# the inverter's gate contact.
set writeInv {0.845 1.325 1.805 2.285 2.765}
set readInv {8.065 8.545 9.025 9.505 9.985}
set writeWn 3.325
set wen 3.715
set writeVdd 4.055
set writePb 4.395
set writeMid 4.735
set writePa 5.075
set centre 5.415
set readPa 5.755
set readMid 6.095
set readPb 6.435
set readVdd 6.775
set ren 7.115
set readWn 7.505

# Predecoded tracks, 0.14 um metal2 at a 0.4 um pitch, so that a via's 0.26 um pad keeps 0.2 um
# from the next track. The bars that a row taps them from: PA above the VSS rail, PB under the pads.
set tracks {PA0 0.3 PA1 0.7 PA2 1.1 PA3 1.5 PB0 1.9 PB1 2.3 PB2 2.7 PB3 3.1}
set paBar {0.60 0.86}
set paBarStart 0.15
set paBarEnd [expr {$centre + 0.16}]
set pbBar {1.62 1.88}
set pbBarStart 1.75

# wells and taps: a p-tap along the VSS rail and an n-tap at the far end from the array
rect nwell 0 2.27 $width $height
rect ptap 0.135 0.135 [expr {$width - 0.135}] 0.385
rect li 0.175 0.175 [expr {$width - 0.175}] 0.345
foreach x {0.34 0.845 1.805 2.9 4.2 5.415 6.6 7.8 9.025 9.985} {
    cut ptapc $x 0.26
    cut mcon $x 0.26
}
rect ntap 0.18 2.51 0.43 2.92
cut ntapc 0.305 2.715
rect li 0.22 2.55 0.39 3.035
cut mcon 0.305 2.95

# diffusions
rect ndiff 0.70 $nBottom 1.95 $invTop
rect ndiff 3.18 $nBottom 7.65 $nandTop
rect ndiff 8.88 $nBottom 10.13 $invTop
rect pdiff 0.70 $invPBottom 2.91 $invPTop
rect pdiff 3.18 $nandPBottom 7.65 $nandPTop
rect pdiff 7.92 $invPBottom 10.13 $invPTop

# NAND3 gates, each with its contact in the band
foreach x [list $wen $writePb $writePa $readPa $readPb $ren] {
    gate $x $gateBottom $nandGateTop
    rect poly [expr {$x - 0.135}] $padBottom [expr {$x + 0.135}] $padTop
    cut polycont $x $band
    rect li [expr {$x - 0.085}] $padBottom [expr {$x + 0.085}] $padTop
    cut mcon $x $band
}

# inverter gates: two fingers over the n-diffusion, four over the p-diffusion, joined by a bar
# in the band that ends in the contact next to the NAND3
foreach {columns nFirst} [list $writeInv 0 $readInv 2] {
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {[lindex $columns $i] + 0.24}]
        if {$i == $nFirst || $i == $nFirst + 1} {
            gate $x $gateBottom $invGateTop
        } else {
            gate $x $padBottom $invGateTop
        }
    }
}
set writeInvGate [expr {[lindex $writeInv 4] + 0.465}]
set readInvGate [expr {[lindex $readInv 0] - 0.465}]
rect poly [expr {[lindex $writeInv 0] + 0.165}] $padBottom [expr {$writeInvGate + 0.135}] $padTop
rect poly [expr {$readInvGate - 0.135}] $padBottom [expr {[lindex $readInv 4] - 0.165}] $padTop
cut polycont $writeInvGate $band
cut polycont $readInvGate $band

# WN: the NAND3 drain column, through the band into the inverter's gate contact
rect li [expr {$writeInvGate - 0.085}] $padBottom [expr {$writeWn + 0.085}] $padTop
rect li [expr {$readWn - 0.085}] $padBottom [expr {$readInvGate + 0.085}] $padTop
foreach x [list $writeWn $readWn] {
    foreach y {0.80 1.14 1.48} {
        cut ndiffc $x $y
    }
    strip $x 0.635 [expr {$run + 0.17}]
}

# NAND3 sources to VSS, shared by both gates
foreach y {0.80 1.14 1.48} {
    cut ndiffc $centre $y
}
strip $centre 0.175 1.645

# inverter sources to VSS, and the output column from the n-drain up to the p-drains
foreach {columns sources out} [list $writeInv {0 2} 1 $readInv {2 4} 3] {
    foreach i $sources {
        set x [lindex $columns $i]
        cut ndiffc $x 0.905
        strip $x 0.175 1.07
    }
    set x [lindex $columns $out]
    cut ndiffc $x 0.905
    strip $x 0.74 [expr {$run + 0.17}]
}

# p-side: sources up to the VDD rail through a metal1 tab, drains joined by an li run
# above the diffusion
foreach x [concat [lindex $writeInv 0] [lindex $writeInv 2] [lindex $writeInv 4] \
        $writeVdd $centre $readVdd [lindex $readInv 0] [lindex $readInv 2] [lindex $readInv 4]] {
    cut pdiffc $x $pContact
    rect li [expr {$x - 0.165}] [expr {$pContact - 0.085}] [expr {$x + 0.165}] [expr {$pContact + 0.085}]
    cut mcon $x $pContact
    rect metal1 [expr {$x - 0.115}] [expr {$pContact - 0.145}] [expr {$x + 0.115}] 2.79
}
foreach {first second} [list [lindex $writeInv 1] [lindex $writeInv 3] $writeWn $writeMid \
        $readMid $readWn [lindex $readInv 1] [lindex $readInv 3]] {
    foreach x [list $first $second] {
        cut pdiffc $x $pContact
        strip $x [expr {$pContact - 0.165}] [expr {$run + 0.17}]
    }
    rect li [expr {$first - 0.085}] $run [expr {$second + 0.085}] [expr {$run + 0.17}]
}

# metal1: rails and the gate pads. PA's two pads are joined across the centre; PB's drop to a bar
# below the pads that runs under every PB track.
rect metal1 0 0 $width 0.375
rect metal1 0 2.79 $width $height
foreach x [list $wen $writePb $readPb $ren] {
    rect metal1 [expr {$x - 0.13}] [expr {$padBottom - 0.005}] [expr {$x + 0.13}] [expr {$padTop + 0.005}]
}
rect metal1 [expr {$writePa - 0.13}] [expr {$padBottom - 0.005}] [expr {$readPa + 0.13}] [expr {$padTop + 0.005}]
rect metal1 [expr {$writePb - 0.13}] 1.62 [expr {$writePb + 0.13}] [expr {$padTop + 0.005}]
rect metal1 [expr {$readPb - 0.13}] 1.62 [expr {$readPb + 0.13}] [expr {$padTop + 0.005}]
rect metal1 $pbBarStart [lindex $pbBar 0] [expr {$readPb + 0.13}] [lindex $pbBar 1]

# PA bar in the free band above the VSS rail, reached from the joined pads by a metal2 jumper
rect metal1 $paBarStart [lindex $paBar 0] $paBarEnd [lindex $paBar 1]
set paBarY [expr {([lindex $paBar 0] + [lindex $paBar 1]) / 2}]
rect metal2 [expr {$centre - 0.13}] [expr {[lindex $paBar 0] - 0.03}] [expr {$centre + 0.13}] [expr {$band + 0.16}]
via $centre $band
via $centre $paBarY

# wordlines out to the array edge on the bitcell's bands
set writeOut [lindex $writeInv 1]
set readOut [lindex $readInv 3]
cut mcon $writeOut 1.35
cut mcon $readOut 1.77
rect metal1 [expr {$writeOut - 0.145}] 1.235 $width 1.465
rect metal1 [expr {$readOut - 0.145}] 1.655 $width 1.885

# Metal2 tracks edge to edge: WEN and REN, each dropped onto its gate pad, and the predecoded
# lines, which only pass through. A row takes its PA and PB track by a via onto its bar, placed by
# the assembly. PB tracks 4 to 7 of a 3-to-8 predecoder fit at 4.1, 4.5, 4.9 and 5.8 um.
foreach x [list $wen $ren] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
    via $x $band
}
foreach {name x} $tracks {
    rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
}

# ports: the driver's own lines, then the tracks that pass through, then the rails
pin PA metal1 $paBarStart [lindex $paBar 0] $paBarEnd [lindex $paBar 1] 1 signal
pin PB metal1 $pbBarStart [lindex $pbBar 0] [expr {$readPb + 0.13}] [lindex $pbBar 1] 2 signal
pin WEN metal2 [expr {$wen - 0.13}] 0 [expr {$wen + 0.13}] $height 3 signal
pin REN metal2 [expr {$ren - 0.13}] 0 [expr {$ren + 0.13}] $height 4 signal
pin WWL metal1 [expr {$width - 0.26}] 1.235 $width 1.465 5 signal
pin RWL metal1 [expr {$width - 0.26}] 1.655 $width 1.885 6 signal
set index 7
foreach {name x} $tracks {
    pin $name metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height $index signal
    incr index
}
pin VDD metal1 0 2.79 $width $height $index power
pin VSS metal1 0 0 $width 0.375 [incr index] ground

# write
writecell wl_driver
