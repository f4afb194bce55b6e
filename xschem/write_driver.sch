v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver: both bitlines high while WDEN is low, WBL = D and WBLB = !D while it is high} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local data inverter, one NAND input of load} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=DB}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=DB}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MPL1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores the bitline, about 12 fF, in the low phase} 460 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=WBL}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l10 lab=WDEN}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=MPL2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MPL1} 860 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l13 lab=WBL}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l14 lab=DB}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MNL1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds the low bitline near VSS against the cell pull-up} 460 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l17 lab=WBL}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l18 lab=WDEN}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l19 lab=XL}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MNL2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MNL1, and below it because D settles before WDEN} 460 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l21 lab=XL}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l22 lab=DB}
C {devices/lab_pin.sym} 420 10 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches MPL1} 1260 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l25 lab=WBLB}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l26 lab=WDEN}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches MPL2} 1660 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l29 lab=WBLB}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MNR1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches MNL1} 1260 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l33 lab=WBLB}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l34 lab=WDEN}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l35 lab=XR}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 0 0 {name=MNR2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches MNL2} 1260 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l37 lab=XR}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l38 lab=D}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l40 lab=VSS}
C {devices/iopin.sym} -700 -540 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=WDEN}
C {devices/iopin.sym} -700 -500 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -700 -480 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -700 -460 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -700 -440 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 -420 0 0 {name=p7 lab=VSS}
