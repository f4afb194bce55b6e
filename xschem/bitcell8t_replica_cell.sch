v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica cell: bitcell8t with its read stack tied on, where the dummy row meets the replica column} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPU1 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.18: pull-up leakage dominates array standby} 60 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=Q}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum: hold needs no read ratio} 60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=Q}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MPU2 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches MPU1} 460 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=QB}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches MPD1} 460 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=QB}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MPG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {must beat MPU at fs, 85 C} -340 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l17 lab=WBL}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MPG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches MPG1} 860 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 lab=WWL}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=MRA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {read current above 50 uA at ss, 85 C} 1260 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l25 lab=RBL}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l26 lab=RWL}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l27 lab=RX}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MRD W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same width as MRA; gate on VDD so DRBL falls in every read, whatever the cell holds} 1260 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l29 lab=RX}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l32 lab=VSS}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=QB}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=VSS}
