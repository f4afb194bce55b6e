* Row decoder: two 2-to-4 predecoders, write and read enables, sixteen wordline drivers and the replica's row driver

.subckt row_decoder A0 A1 A2 A3 WLEN WE RE
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DWWL DRWL VDD VSS

* address complements
Xa0b A0 A0B VDD VSS inv
Xa1b A1 A1B VDD VSS inv
Xa2b A2 A2B VDD VSS inv
Xa3b A3 A3B VDD VSS inv

* predecoder A1:A0
* Each line carries its track past all 17 drivers and four NAND3 inputs. One inv_4 a line left
* address setup at 0.564 ns at ss against its 0.5 ns row, so each line has two in parallel.
Xpan0 A1B A0B PAN0 VDD VSS nand2
Xpan1 A1B A0 PAN1 VDD VSS nand2
Xpan2 A1 A0B PAN2 VDD VSS nand2
Xpan3 A1 A0 PAN3 VDD VSS nand2
Xpa0_a PAN0 PA0 VDD VSS inv_4
Xpa0_b PAN0 PA0 VDD VSS inv_4
Xpa1_a PAN1 PA1 VDD VSS inv_4
Xpa1_b PAN1 PA1 VDD VSS inv_4
Xpa2_a PAN2 PA2 VDD VSS inv_4
Xpa2_b PAN2 PA2 VDD VSS inv_4
Xpa3_a PAN3 PA3 VDD VSS inv_4
Xpa3_b PAN3 PA3 VDD VSS inv_4

* predecoder A3:A2
Xpbn0 A3B A2B PBN0 VDD VSS nand2
Xpbn1 A3B A2 PBN1 VDD VSS nand2
Xpbn2 A3 A2B PBN2 VDD VSS nand2
Xpbn3 A3 A2 PBN3 VDD VSS nand2
Xpb0_a PBN0 PB0 VDD VSS inv_4
Xpb0_b PBN0 PB0 VDD VSS inv_4
Xpb1_a PBN1 PB1 VDD VSS inv_4
Xpb1_b PBN1 PB1 VDD VSS inv_4
Xpb2_a PBN2 PB2 VDD VSS inv_4
Xpb2_b PBN2 PB2 VDD VSS inv_4
Xpb3_a PBN3 PB3 VDD VSS inv_4
Xpb3_b PBN3 PB3 VDD VSS inv_4

* enables
* REN also needs !WE, so a write cycle with RE high never raises a read wordline.
Xweb WE WEB VDD VSS inv
Xwenn WLEN WE WENN VDD VSS nand2
Xrenn WLEN RE WEB RENN VDD VSS nand3

* enable drivers
* Each line carries 17 extracted row drivers' NAND3 inputs and its wire estimate, 47 fF in all (the
* charge a rising line draws at tt, over VDD), so two inv_4 in parallel, 12.7 fF of input measured
* the same way, drive it at a fanout of 3.7.
Xwen_a WENN WEN VDD VSS inv_4
Xwen_b WENN WEN VDD VSS inv_4
Xren_a RENN REN VDD VSS inv_4
Xren_b RENN REN VDD VSS inv_4

* Row-driver column, drawn: the predecoded lines, WEN and REN run as tracks past every driver, and
* their wire is in the extracted drivers.
Xdrivers PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WEN REN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DWWL DRWL VDD VSS row_drivers

.ends row_decoder

.include row_drivers.spice
