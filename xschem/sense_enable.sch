v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense enable, SE = CLK & RDONE from the replica column} -300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MNPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls SEN up fast when CLK falls} 60 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=SEN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MNPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MNPC} 460 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=RDONE}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=SEN}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MNND W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {late input next to the output, 2x for the stack} 60 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 lab=SEN}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 lab=RDONE}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 lab=NX}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MNNC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MNND} 60 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l13 lab=NX}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MDP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {16 latches and the SE wire, about 45 fF} 860 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 lab=SEN}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l19 lab=SE}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MDN W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MDP} 860 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l21 lab=SE}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l22 lab=SEN}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l24 lab=VSS}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=CLK}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=RDONE}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=SE}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=VSS}
