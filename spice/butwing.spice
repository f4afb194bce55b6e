* Butwing: 16-word by 16-bit 8T register-file SRAM
.subckt butwing CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* input latches, wordline timing, precharge, write enable and sense enable
Xcontrol CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WLEN WER RER PCHB WDEN SE DWWL DRWL RDONE VDD VSS control

Xdecoder AR0 AR1 AR2 AR3 WLEN WER RER WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 DWWL DRWL VDD VSS row_decoder

Xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 DWWL DRWL DRBL VDD VSS array16x16

* registered data up to the write drivers, 15 um, and sense outputs down to the pins, 25 um
Rdr0 DR0 dcol0 13.5
Cdr0 dcol0 VSS 2.7f
Rdr1 DR1 dcol1 13.5
Cdr1 dcol1 VSS 2.7f
Rdr2 DR2 dcol2 13.5
Cdr2 dcol2 VSS 2.7f
Rdr3 DR3 dcol3 13.5
Cdr3 dcol3 VSS 2.7f
Rdr4 DR4 dcol4 13.5
Cdr4 dcol4 VSS 2.7f
Rdr5 DR5 dcol5 13.5
Cdr5 dcol5 VSS 2.7f
Rdr6 DR6 dcol6 13.5
Cdr6 dcol6 VSS 2.7f
Rdr7 DR7 dcol7 13.5
Cdr7 dcol7 VSS 2.7f
Rdr8 DR8 dcol8 13.5
Cdr8 dcol8 VSS 2.7f
Rdr9 DR9 dcol9 13.5
Cdr9 dcol9 VSS 2.7f
Rdr10 DR10 dcol10 13.5
Cdr10 dcol10 VSS 2.7f
Rdr11 DR11 dcol11 13.5
Cdr11 dcol11 VSS 2.7f
Rdr12 DR12 dcol12 13.5
Cdr12 dcol12 VSS 2.7f
Rdr13 DR13 dcol13 13.5
Cdr13 dcol13 VSS 2.7f
Rdr14 DR14 dcol14 13.5
Cdr14 dcol14 VSS 2.7f
Rdr15 DR15 dcol15 13.5
Cdr15 dcol15 VSS 2.7f
Rq0 qsense0 Q0 22.5
Cq0 Q0 VSS 4.5f
Rq1 qsense1 Q1 22.5
Cq1 Q1 VSS 4.5f
Rq2 qsense2 Q2 22.5
Cq2 Q2 VSS 4.5f
Rq3 qsense3 Q3 22.5
Cq3 Q3 VSS 4.5f
Rq4 qsense4 Q4 22.5
Cq4 Q4 VSS 4.5f
Rq5 qsense5 Q5 22.5
Cq5 Q5 VSS 4.5f
Rq6 qsense6 Q6 22.5
Cq6 Q6 VSS 4.5f
Rq7 qsense7 Q7 22.5
Cq7 Q7 VSS 4.5f
Rq8 qsense8 Q8 22.5
Cq8 Q8 VSS 4.5f
Rq9 qsense9 Q9 22.5
Cq9 Q9 VSS 4.5f
Rq10 qsense10 Q10 22.5
Cq10 Q10 VSS 4.5f
Rq11 qsense11 Q11 22.5
Cq11 Q11 VSS 4.5f
Rq12 qsense12 Q12 22.5
Cq12 Q12 VSS 4.5f
Rq13 qsense13 Q13 22.5
Cq13 Q13 VSS 4.5f
Rq14 qsense14 Q14 22.5
Cq14 Q14 VSS 4.5f
Rq15 qsense15 Q15 22.5
Cq15 Q15 VSS 4.5f

* periphery row under the core as the assembly draws it: the 16 columns, a strap slice under
* each strap column and the replica slice, which precharges and senses DRBL and returns RDONE
Xperiphery WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 DRBL
+ dcol0 dcol1 dcol2 dcol3 dcol4 dcol5 dcol6 dcol7 dcol8 dcol9 dcol10 dcol11 dcol12 dcol13 dcol14 dcol15
+ qsense0 qsense1 qsense2 qsense3 qsense4 qsense5 qsense6 qsense7 qsense8 qsense9 qsense10 qsense11 qsense12 qsense13 qsense14 qsense15
+ PCHB WDEN SE RDONE VDD VSS periphery_row
.ends butwing

.include periphery_row.spice
