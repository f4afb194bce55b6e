v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense enable: SE = CLK and not RDONE, tapered to the SE line} -300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MCLKP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, a light load on control's clock} 60 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=CLKN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MCLKN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 60 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l5 lab=CLKN}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MCLKDP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the NAND's clock input at a fanout of about three} 60 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 lab=CLKN}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=CLKD}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MCLKDN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MCLKDP} 60 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 lab=CLKD}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l14 lab=CLKN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MRDYP W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {RDY's rise is the timed edge, so the pull-up is the wide one} 460 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l18 lab=RDONE}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l19 lab=RDY}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MRDYN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, RDY falls only in precharge} 460 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l21 lab=RDY}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l22 lab=RDONE}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MNANDPR W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {SEN rises only after CLK falls} 460 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l26 lab=RDY}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l27 lab=SEN}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MNANDPC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MNANDPR} 460 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l30 lab=CLKD}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l31 lab=SEN}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MNANDNR W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls SEN down into MSEP and MSEN at a fanout of about three} 860 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l33 lab=SEN}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l34 lab=RDY}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l35 lab=NX}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MNANDNC W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MNANDNR} 860 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l37 lab=NX}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l38 lab=CLKD}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MSEP W=20 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
T {SE line: 16 columns and 4 strap slices, 72 fF measured at ff} 860 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l42 lab=SEN}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l43 lab=SE}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MSEN W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {SE falls with CLK, not timed; 4 um stays out of the kit's 5 to 7 um bin, which fails at ff, -40 C} 860 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l45 lab=SE}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l46 lab=SEN}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l48 lab=VSS}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=CLK}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=RDONE}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=SE}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=VSS}
