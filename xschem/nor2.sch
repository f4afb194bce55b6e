v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series: twice the inverter pull-up} 60 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MPA} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MNA} 460 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l16 lab=VSS}
C {devices/iopin.sym} -700 -540 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -700 -500 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -700 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 -460 0 0 {name=p5 lab=VSS}
