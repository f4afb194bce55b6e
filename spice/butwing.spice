* Butwing: 16-word by 16-bit 8T register-file SRAM
.subckt butwing CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* input registers, wordline timing, precharge, write enable and replica sense timing
Xcontrol CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WLEN WER RER PCHB WDEN SE VDD VSS control

Xdecoder AR0 AR1 AR2 AR3 WLEN WER RER WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS row_decoder

Xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS array16x16

* column periphery
Xcolumn0 DR0 WDEN PCHB SE WBL0 WBLB0 RBL0 Q0 VDD VSS column_io
Xcolumn1 DR1 WDEN PCHB SE WBL1 WBLB1 RBL1 Q1 VDD VSS column_io
Xcolumn2 DR2 WDEN PCHB SE WBL2 WBLB2 RBL2 Q2 VDD VSS column_io
Xcolumn3 DR3 WDEN PCHB SE WBL3 WBLB3 RBL3 Q3 VDD VSS column_io
Xcolumn4 DR4 WDEN PCHB SE WBL4 WBLB4 RBL4 Q4 VDD VSS column_io
Xcolumn5 DR5 WDEN PCHB SE WBL5 WBLB5 RBL5 Q5 VDD VSS column_io
Xcolumn6 DR6 WDEN PCHB SE WBL6 WBLB6 RBL6 Q6 VDD VSS column_io
Xcolumn7 DR7 WDEN PCHB SE WBL7 WBLB7 RBL7 Q7 VDD VSS column_io
Xcolumn8 DR8 WDEN PCHB SE WBL8 WBLB8 RBL8 Q8 VDD VSS column_io
Xcolumn9 DR9 WDEN PCHB SE WBL9 WBLB9 RBL9 Q9 VDD VSS column_io
Xcolumn10 DR10 WDEN PCHB SE WBL10 WBLB10 RBL10 Q10 VDD VSS column_io
Xcolumn11 DR11 WDEN PCHB SE WBL11 WBLB11 RBL11 Q11 VDD VSS column_io
Xcolumn12 DR12 WDEN PCHB SE WBL12 WBLB12 RBL12 Q12 VDD VSS column_io
Xcolumn13 DR13 WDEN PCHB SE WBL13 WBLB13 RBL13 Q13 VDD VSS column_io
Xcolumn14 DR14 WDEN PCHB SE WBL14 WBLB14 RBL14 Q14 VDD VSS column_io
Xcolumn15 DR15 WDEN PCHB SE WBL15 WBLB15 RBL15 Q15 VDD VSS column_io
.ends butwing
