v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One row: WWL = PA & PB & WEN, RWL = PA & PB & REN} -400 -560 0 0 0.3 0.3 {}
T {PA0 to PB3 are the predecoded tracks, which only pass through} -400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MWPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND3 pull-ups need only hold the node} -140 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l1 lab=WN}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MWPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MWPA} 160 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l5 lab=WN}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MWPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MWPA} 460 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l9 lab=WN}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=WEN}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 0 {name=MWNE W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series: 3x minimum to match one pull-up} -140 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -310 0 1 {name=l13 lab=WN}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l14 lab=WEN}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l15 lab=WX1}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MWNB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MWNE} -140 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l17 lab=WX1}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l19 lab=WX2}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 0 {name=MWNA W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MWNE} -140 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l21 lab=WX2}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l22 lab=PA}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MWPD W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 32 pass gates and the row wire, about 30 fF} 760 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l25 lab=WWL}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l26 lab=WN}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=MWND W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pull-up: WWL fall is not timing critical} 760 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l29 lab=WWL}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l30 lab=WN}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MRPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {read NAND3, same sizes as the write one} -140 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 130 0 1 {name=l33 lab=RN}
C {devices/lab_pin.sym} -220 100 0 0 {name=l34 lab=PA}
C {devices/lab_pin.sym} -180 70 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -180 100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MRPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MRPA} 160 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 130 0 1 {name=l37 lab=RN}
C {devices/lab_pin.sym} 80 100 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 120 70 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MRPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MRPA} 460 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 130 0 1 {name=l41 lab=RN}
C {devices/lab_pin.sym} 380 100 0 0 {name=l42 lab=REN}
C {devices/lab_pin.sym} 420 70 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 420 100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MRNE W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series: 3x minimum} -140 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 190 0 1 {name=l45 lab=RN}
C {devices/lab_pin.sym} -220 220 0 0 {name=l46 lab=REN}
C {devices/lab_pin.sym} -180 250 0 1 {name=l47 lab=RX1}
C {devices/lab_pin.sym} -180 220 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 320 0 0 {name=MRNB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MRNE} -140 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 290 0 1 {name=l49 lab=RX1}
C {devices/lab_pin.sym} -220 320 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} -180 350 0 1 {name=l51 lab=RX2}
C {devices/lab_pin.sym} -180 320 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=MRNA W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MRNE} -140 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 390 0 1 {name=l53 lab=RX2}
C {devices/lab_pin.sym} -220 420 0 0 {name=l54 lab=PA}
C {devices/lab_pin.sym} -180 450 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} -180 420 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MRPD W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {16 read-stack gates and the row wire} 760 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 130 0 1 {name=l57 lab=RWL}
C {devices/lab_pin.sym} 680 100 0 0 {name=l58 lab=RN}
C {devices/lab_pin.sym} 720 70 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 720 100 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MRND W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {RWL must fall before precharge returns} 760 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 190 0 1 {name=l61 lab=RWL}
C {devices/lab_pin.sym} 680 220 0 0 {name=l62 lab=RN}
C {devices/lab_pin.sym} 720 250 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 220 0 1 {name=l64 lab=VSS}
C {devices/iopin.sym} -600 -540 0 0 {name=p1 lab=PA}
C {devices/iopin.sym} -600 -520 0 0 {name=p2 lab=PB}
C {devices/iopin.sym} -600 -500 0 0 {name=p3 lab=WEN}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=REN}
C {devices/iopin.sym} -600 -460 0 0 {name=p5 lab=WWL}
C {devices/iopin.sym} -600 -440 0 0 {name=p6 lab=RWL}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=PA0}
C {devices/iopin.sym} -600 -400 0 0 {name=p8 lab=PA1}
C {devices/iopin.sym} -600 -380 0 0 {name=p9 lab=PA2}
C {devices/iopin.sym} -600 -360 0 0 {name=p10 lab=PA3}
C {devices/iopin.sym} -600 -340 0 0 {name=p11 lab=PB0}
C {devices/iopin.sym} -600 -320 0 0 {name=p12 lab=PB1}
C {devices/iopin.sym} -600 -300 0 0 {name=p13 lab=PB2}
C {devices/iopin.sym} -600 -280 0 0 {name=p14 lab=PB3}
C {devices/iopin.sym} -600 -260 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -600 -240 0 0 {name=p16 lab=VSS}
