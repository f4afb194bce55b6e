v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input delay ahead of an input latch, two slightly long-channel inverters} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MP1 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L = 0.2: about 80 ps at tt, enough to move the hold window past the latch enable's fall; 0.5 cost 0.2 ns of setup} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN1 W=0.42 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet for balanced edges} 60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MP2 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second stage, same sizes} 360 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MN2 W=0.42 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l16 lab=VSS}
C {devices/iopin.sym} -700 -540 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -700 -500 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -700 -480 0 0 {name=p4 lab=VSS}
