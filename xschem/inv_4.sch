v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter, four times minimum} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MP W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet for balanced edges} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {4x minimum: a predecoded line or enable drives 8 to 16 wordline NAND3 inputs} 60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=VSS}
C {devices/iopin.sym} -700 -540 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -700 -500 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -700 -480 0 0 {name=p4 lab=VSS}
