v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-input NAND} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as the inverter pull-up} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MPA} 460 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MPA} 860 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNA W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series: three times minimum} 60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l15 lab=X1}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MNB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MNA} 60 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l17 lab=X1}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 20 10 0 1 {name=l19 lab=X2}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNC W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MNA} 60 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l21 lab=X2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 20 130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
C {devices/iopin.sym} -700 -540 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -700 -500 0 0 {name=p3 lab=C}
C {devices/iopin.sym} -700 -480 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -700 -460 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -700 -440 0 0 {name=p6 lab=VSS}
