v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Periphery row under a strap column: the supply straps come down and SE, WDEN and PCHB pass across} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=SE}
C {devices/iopin.sym} -600 -480 0 0 {name=p2 lab=WDEN}
C {devices/iopin.sym} -600 -460 0 0 {name=p3 lab=PCHB}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -420 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MDECAP W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {decoupling under the straps, the most that fits below the bottom VDD rail} 60 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
