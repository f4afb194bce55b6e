# replica_slice: the periphery row under the replica column; run by `make layout`

set width 3.85
set height 18.5

source layout/draw.tcl

newcell replica_slice
addpath build/layout

# The replica's sense and precharge are the column leaves themselves, flattened in place so that
# their lines can be cut and tied here. Between them the write driver's place holds only its lines.
set footprint 11.1
set precharge 16.1
box 0um 0um 0um 0um
getcell read_sense
identify sense
select clear
box 0um ${precharge}um 0um ${precharge}um
getcell rbl_precharge
identify precharge
select clear
flatten -doinplace sense
flatten -doinplace precharge
box values -1000 -1000 10000 10000
erase labels
select clear

# column lines, as in the leaves
set rbl 1.05
set wbl 1.57
set wblb 3.59
set data 2.6
set soLine 0.30
set vddStrap 3.50
set seY 5.0

# SE stays inside: cut back from both edges and tied to the sense's VDD strap, so the latch is
# always open and the row's SE line ends at the strap slices on either side.
box 0um [expr {$seY - 0.13}]um 0.25um [expr {$seY + 0.13}]um
erase metal1
box 3.70um [expr {$seY - 0.13}]um ${width}um [expr {$seY + 0.13}]um
erase metal1
via $vddStrap $seY

# D on the bottom VSS rail
via $data 0.21

# write driver's place: its rails, taps, well and WDEN as in write_driver, no devices on the write
# lines. DRBL runs through as RBL does in a real column; WBL is tied to VDD and WBLB to VSS.
proc up {y} {
    global footprint
    expr {$footprint + $y}
}
tapstrip ptap 0.2 3.65 [up 0.26]
rect metal1 0 [up 0] $width [up 0.42]
rect nwell 0 [up 3.22] $width [up 5.0]
tapstrip ntap 0.2 3.65 [up 4.635]
rect metal1 0 [up 4.5] $width [up 5.0]
rect metal1 0 [up 2.88] $width [up 3.14]
rect metal2 [expr {$rbl - 0.13}] [up 0] [expr {$rbl + 0.13}] [up 5.0]
rect metal2 [expr {$wbl - 0.13}] [up 1.19] [expr {$wbl + 0.13}] [up 5.0]
via $wbl [up 4.75]
rect metal2 [expr {$wblb - 0.13}] [up 0.05] [expr {$wblb + 0.13}] [up 5.0]
via $wblb [up 0.21]

# The sense's rails reach the ones above them through D (on VSS) and a metal2 link to VDD.
rect metal2 [expr {$data - 0.13}] [up 0] [expr {$data + 0.13}] [up 0.44]
via $data [up 0.21]
rect metal2 1.87 10.55 2.13 [up 4.91]
via 2.0 10.71
via 2.0 [up 4.75]

# RDONE inverter from SO, 0.84/0.15 over 1.26/0.15
set gateX 2.45
set sourceX 2.235
set drainX 2.665
rect ndiff 2.11 [up 0.655] 2.79 [up 1.915]
rect pdiff 2.11 [up 3.40] 2.79 [up 4.24]
gate $gateX [up 0.525] [up 4.37]
contacts ndiffc $sourceX [up 0.865] [up 1.545]
contacts ndiffc $drainX [up 0.865] [up 1.545]
contacts pdiffc $sourceX [up 3.65] [up 3.99]
contacts pdiffc $drainX [up 3.65] [up 3.99]
rect li [expr {$sourceX - 0.085}] [up 0.175] [expr {$sourceX + 0.085}] [up 1.0]
rect li [expr {$sourceX - 0.085}] [up 3.6] [expr {$sourceX + 0.085}] [up 4.72]
rect li [expr {$drainX - 0.085}] [up 0.70] [expr {$drainX + 0.085}] [up 4.155]

# SO up from the sense on metal2, across to the gate on metal1
set soY [up 2.45]
rect metal2 [expr {$soLine - 0.13}] 9.0 [expr {$soLine + 0.13}] [expr {$soY + 0.16}]
via $soLine $soY
polypad [expr {$gateX - 0.13}] $soY
cut mcon [expr {$gateX - 0.13}] $soY
rect metal1 0.14 [expr {$soY - 0.145}] 2.45 [expr {$soY + 0.145}]

# RDONE down to the bottom edge on metal3, over D, which is on VSS here
set outY [up 1.5]
cut mcon $drainX $outY
rect metal1 2.505 [expr {$outY - 0.13}] 2.825 [expr {$outY + 0.13}]
via $drainX $outY
rect metal2 2.525 [expr {$outY - 0.185}] 2.805 [expr {$outY + 0.185}]
rect via2 2.525 [expr {$outY - 0.14}] 2.805 [expr {$outY + 0.14}]
rect metal3 2.5 [expr {$outY - 0.165}] 2.83 [expr {$outY + 0.165}]
rect metal3 2.515 0 2.815 [expr {$outY + 0.165}]

# internal nodes that the benches set or read
box 0.14um [expr {$soY - 0.145}]um 2.45um [expr {$soY + 0.145}]um
label SO c metal1
box 1.205um 1.69um 1.465um 6.97um
label LB c metal2
box 2.92um 2.67um 3.18um 6.46um
label LF c metal2

# ports
pin PCHB metal1 0 [expr {$precharge + 1.79}] $width [expr {$precharge + 2.05}] 1 signal
pin WDEN metal1 0 [up 2.88] $width [up 3.14] 2 signal
pin DRBL metal2 [expr {$rbl - 0.13}] $precharge [expr {$rbl + 0.13}] $height 3 signal
pin RDONE metal3 2.515 0 2.815 [expr {$outY + 0.165}] 4 signal
pin VDD metal1 0 [up 4.5] $width [expr {$precharge + 0.5}] 5 power
pin VSS metal1 0 0 $width 0.42 6 ground

# write
writecell replica_slice
