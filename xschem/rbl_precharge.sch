v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read bitline precharge, on while PCHB is low} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPRE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores RBL in about 0.5 ns at ss, with a small drain on RBL} 60 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=RBL}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l4 lab=PCHB}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=PCHB}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=VDD}
