v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rising-edge D flip-flop, transmission-gate master and slave} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local clock, one inverter load on CLK} 60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=CKB}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives four transmission-gate devices} 460 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=CKI}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 460 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=CKI}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {master input gate, open while CLK is low} 860 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l17 lab=D}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l19 lab=M}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=MPT1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with MNT1} 860 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l21 lab=M}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l22 lab=CKI}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l23 lab=D}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=MPM1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {master inverter, balanced} 1260 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l25 lab=MB}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l26 lab=M}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MNM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1260 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l29 lab=MB}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l30 lab=M}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=MPM2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {feedback: only holds M} 1660 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l33 lab=MF}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l34 lab=MB}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=MNM2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1660 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l37 lab=MF}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l38 lab=MB}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -140 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {master feedback gate, closed while CLK is low} 2060 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l41 lab=MF}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l42 lab=CKI}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l43 lab=M}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=MPT2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with MNT2} 2060 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l45 lab=M}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l46 lab=CKB}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l47 lab=MF}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave input gate, open while CLK is high} 60 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l49 lab=MB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=CKI}
C {devices/lab_pin.sym} 20 230 0 1 {name=l51 lab=S}
C {devices/lab_pin.sym} 20 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPT3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with MNT3} 60 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 110 0 1 {name=l53 lab=S}
C {devices/lab_pin.sym} -20 80 0 0 {name=l54 lab=CKB}
C {devices/lab_pin.sym} 20 50 0 1 {name=l55 lab=MB}
C {devices/lab_pin.sym} 20 80 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave inverter, balanced} 460 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 110 0 1 {name=l57 lab=SB}
C {devices/lab_pin.sym} 380 80 0 0 {name=l58 lab=S}
C {devices/lab_pin.sym} 420 50 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 420 80 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 460 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l61 lab=SB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l62 lab=S}
C {devices/lab_pin.sym} 420 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=MPS2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {feedback: only holds S} 860 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 110 0 1 {name=l65 lab=SF}
C {devices/lab_pin.sym} 780 80 0 0 {name=l66 lab=SB}
C {devices/lab_pin.sym} 820 50 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 820 80 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 860 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 1 {name=l69 lab=SF}
C {devices/lab_pin.sym} 780 200 0 0 {name=l70 lab=SB}
C {devices/lab_pin.sym} 820 230 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNT4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave feedback gate, closed while CLK is high} 1260 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l73 lab=SF}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l74 lab=CKB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l75 lab=S}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MPT4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, pairs with MNT4} 1260 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l77 lab=S}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l78 lab=CKI}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l79 lab=SF}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 80 0 0 {name=MPQ W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {own output stage, so the Q load never disturbs the slave} 1660 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l82 lab=S}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {twice minimum: Q drives decoder gates or a write driver} 1660 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l86 lab=S}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l88 lab=VSS}
C {devices/iopin.sym} -700 -540 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=CLK}
C {devices/iopin.sym} -700 -500 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -700 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 -460 0 0 {name=p5 lab=VSS}
