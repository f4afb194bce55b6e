* Periphery row under the core: 16 columns in the core's order, a strap slice under each strap
* column and the replica slice under the replica column. column_io comes from its own file.
.subckt periphery_row WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 DRBL
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ PCHB WDEN SE RDONE VDD VSS

Xstrap0 SE WDEN PCHB VDD VSS strap_slice
Xcolumn0 D0 WDEN PCHB SE WBL0 WBLB0 RBL0 Q0 VDD VSS column_io
Xcolumn1 D1 WDEN PCHB SE WBL1 WBLB1 RBL1 Q1 VDD VSS column_io
Xcolumn2 D2 WDEN PCHB SE WBL2 WBLB2 RBL2 Q2 VDD VSS column_io
Xcolumn3 D3 WDEN PCHB SE WBL3 WBLB3 RBL3 Q3 VDD VSS column_io
Xcolumn4 D4 WDEN PCHB SE WBL4 WBLB4 RBL4 Q4 VDD VSS column_io
Xcolumn5 D5 WDEN PCHB SE WBL5 WBLB5 RBL5 Q5 VDD VSS column_io
Xcolumn6 D6 WDEN PCHB SE WBL6 WBLB6 RBL6 Q6 VDD VSS column_io
Xcolumn7 D7 WDEN PCHB SE WBL7 WBLB7 RBL7 Q7 VDD VSS column_io
Xstrap1 SE WDEN PCHB VDD VSS strap_slice
Xcolumn8 D8 WDEN PCHB SE WBL8 WBLB8 RBL8 Q8 VDD VSS column_io
Xcolumn9 D9 WDEN PCHB SE WBL9 WBLB9 RBL9 Q9 VDD VSS column_io
Xcolumn10 D10 WDEN PCHB SE WBL10 WBLB10 RBL10 Q10 VDD VSS column_io
Xcolumn11 D11 WDEN PCHB SE WBL11 WBLB11 RBL11 Q11 VDD VSS column_io
Xcolumn12 D12 WDEN PCHB SE WBL12 WBLB12 RBL12 Q12 VDD VSS column_io
Xcolumn13 D13 WDEN PCHB SE WBL13 WBLB13 RBL13 Q13 VDD VSS column_io
Xcolumn14 D14 WDEN PCHB SE WBL14 WBLB14 RBL14 Q14 VDD VSS column_io
Xcolumn15 D15 WDEN PCHB SE WBL15 WBLB15 RBL15 Q15 VDD VSS column_io
Xstrap2 SE WDEN PCHB VDD VSS strap_slice
Xreplica PCHB WDEN DRBL RDONE VDD VSS replica_slice
* SE ends inside the replica slice, so the last strap slice's piece of it is tied to VDD.
Xstrap3 VDD WDEN PCHB VDD VSS strap_slice
.ends periphery_row
