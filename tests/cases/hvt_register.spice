* A register input stage drawn with the devices of a kit flip-flop, which the macro may not use
.subckt hvt_register D CLK Q VDD VSS
XMP1 net1 D VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMN1 net1 D VSS VSS sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.42
XMP2 Q net1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XMN2 Q net1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends hvt_register
