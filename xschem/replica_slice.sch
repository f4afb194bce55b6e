v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica periphery: the precharge and sense of a real column on DRBL, SE held high, and RDONE from the sense output} -300 -720 0 0 0.3 0.3 {}
T {SE is on VDD, so the latch is always open; D is on VSS and Q drives only its wire} -300 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MSP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.4x the pull-down, pushes the trip up toward VDD - Vtp} 60 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=DRBL}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=SO}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, keeps the trip high} 60 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l5 lab=SO}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=DRBL}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MKEEP W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=1 gives 5% of the read current at ss, 85 C} 60 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l10 lab=SO}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 lab=DRBL}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {stacked pair, twice minimum} 460 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l14 lab=SO}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l15 lab=IP}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MIP1} 460 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l17 lab=IP}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l18 lab=SEB}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l19 lab=LB}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, LB drives two small gates} 460 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l21 lab=LB}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l23 lab=IN}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MIN2} 460 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l25 lab=IN}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l26 lab=SO}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, drives one tristate} 860 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l30 lab=LB}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l31 lab=LF}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 860 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l33 lab=LF}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l34 lab=LB}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MHP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, holds LB only while SE is low} 1260 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l38 lab=LF}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l39 lab=HP}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MHP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum} 1260 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l41 lab=HP}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l43 lab=LB}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MHN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1260 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l45 lab=LB}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l46 lab=SEB}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l47 lab=HN}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MHN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1260 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l49 lab=HN}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l50 lab=LF}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, two gates of load} 1660 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l55 lab=SEB}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1660 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l57 lab=SEB}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MOP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the register D pin and its wire} 2060 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l62 lab=LB}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l63 lab=Q}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -280 0 0 {name=MON W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MOP for equal edges} 2060 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -310 0 1 {name=l65 lab=Q}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=l66 lab=LB}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPRE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores RBL in about 0.5 ns at ss, with a small drain on RBL} 60 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 1 {name=lp1 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=lp2 lab=VDD}
C {devices/lab_pin.sym} 20 270 0 1 {name=lp3 lab=DRBL}
C {devices/lab_pin.sym} -20 240 0 0 {name=lp4 lab=PCHB}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MRDP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {RDONE rises only in precharge} 660 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 1 {name=lr1 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=lr2 lab=VDD}
C {devices/lab_pin.sym} 620 330 0 1 {name=lr3 lab=RDONE}
C {devices/lab_pin.sym} 580 300 0 0 {name=lr4 lab=SO}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MRDN W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {RDONE falls through 65 um of wire to sense_enable, the timed edge} 660 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 390 0 1 {name=lr5 lab=RDONE}
C {devices/lab_pin.sym} 620 450 0 1 {name=lr6 lab=VSS}
C {devices/lab_pin.sym} 620 420 0 1 {name=lr7 lab=VSS}
C {devices/lab_pin.sym} 580 420 0 0 {name=lr8 lab=SO}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=PCHB}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=WDEN}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=DRBL}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=RDONE}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=VSS}
