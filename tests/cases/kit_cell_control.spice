* A control block that registers WE with a kit standard cell, which the macro may not use
.subckt kit_cell_control CLK WE WER VDD VSS
Xregister CLK WE VSS VSS VDD VDD WER sky130_fd_sc_hd__dfxtp_1
.ends kit_cell_control
