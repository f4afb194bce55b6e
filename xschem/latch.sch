v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transparent latch, open while EN is high} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local enable inverter, one load on the EN line} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 460 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {input gate, open while EN is high} 860 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l9 lab=D}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l11 lab=M}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with MNI} 1260 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l13 lab=D}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l15 lab=M}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=MPM W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {storage inverter, balanced} 1660 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l18 lab=M}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l19 lab=MB}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 60 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 10 0 1 {name=l21 lab=MB}
C {devices/lab_pin.sym} -20 40 0 0 {name=l22 lab=M}
C {devices/lab_pin.sym} 20 70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=MPF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {feedback: only holds M} 460 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 10 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 40 0 0 {name=l26 lab=MB}
C {devices/lab_pin.sym} 420 70 0 1 {name=l27 lab=MF}
C {devices/lab_pin.sym} 420 40 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 860 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 10 0 1 {name=l29 lab=MF}
C {devices/lab_pin.sym} 780 40 0 0 {name=l30 lab=MB}
C {devices/lab_pin.sym} 820 70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MNH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {feedback gate, closed while EN is high} 1260 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l33 lab=MF}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l35 lab=M}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 40 0 0 {name=MPH W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with MNH} 1660 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 10 0 1 {name=l37 lab=MF}
C {devices/lab_pin.sym} 1580 40 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l39 lab=M}
C {devices/lab_pin.sym} 1620 40 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MPQ W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {own output stage, so the Q load never disturbs M} 60 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 310 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 340 0 0 {name=l42 lab=MB}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 lab=Q}
C {devices/lab_pin.sym} 20 340 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {twice minimum: Q drives predecoder gates, a write driver or an enable gate} 460 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 310 0 1 {name=l45 lab=Q}
C {devices/lab_pin.sym} 380 340 0 0 {name=l46 lab=MB}
C {devices/lab_pin.sym} 420 370 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 340 0 1 {name=l48 lab=VSS}
C {devices/iopin.sym} -700 -540 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -700 -500 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -700 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 -460 0 0 {name=p5 lab=VSS}
