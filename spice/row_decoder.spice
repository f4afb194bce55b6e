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
Xpan0 A1B A0B PAN0 VDD VSS nand2
Xpan1 A1B A0 PAN1 VDD VSS nand2
Xpan2 A1 A0B PAN2 VDD VSS nand2
Xpan3 A1 A0 PAN3 VDD VSS nand2
Xpa0 PAN0 PA0 VDD VSS inv_4
Xpa1 PAN1 PA1 VDD VSS inv_4
Xpa2 PAN2 PA2 VDD VSS inv_4
Xpa3 PAN3 PA3 VDD VSS inv_4

* predecoder A3:A2
Xpbn0 A3B A2B PBN0 VDD VSS nand2
Xpbn1 A3B A2 PBN1 VDD VSS nand2
Xpbn2 A3 A2B PBN2 VDD VSS nand2
Xpbn3 A3 A2 PBN3 VDD VSS nand2
Xpb0 PBN0 PB0 VDD VSS inv_4
Xpb1 PBN1 PB1 VDD VSS inv_4
Xpb2 PBN2 PB2 VDD VSS inv_4
Xpb3 PBN3 PB3 VDD VSS inv_4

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

* predecoded and enable lines up the driver column
* Estimated as metal2 at minimum width, 0.9 ohm/um (0.125 ohm/sq over 0.14 um) and 0.18 fF/um
* (the kit's Magic figures of 17.5 aF/um2 area, 38 aF/um fringe and 50 aF/um to each neighbour).
* Every line runs the 16 rows of 3.0 um, 48 um, lumped in four 12 um segments of 11 ohm with each
* driver on the far node of its group. The drawn wl_driver carries the 3.2 um of its own PA and PB
* lines, so each predecoded line keeps 2.2 fF a segment less its four drivers' share, 1.6 fF.
* WEN and REN keep their whole 2.2 fF a segment until control is drawn, which counts the drivers'
* own 0.9 fF of each a second time. WEN and REN go on one more row to the replica's driver.
Rpa0_0 PA0 PA0_0 11
Cpa0_0 PA0_0 VSS 1.6f
Rpa0_1 PA0_0 PA0_1 11
Cpa0_1 PA0_1 VSS 1.6f
Rpa0_2 PA0_1 PA0_2 11
Cpa0_2 PA0_2 VSS 1.6f
Rpa0_3 PA0_2 PA0_3 11
Cpa0_3 PA0_3 VSS 1.6f
Rpa1_0 PA1 PA1_0 11
Cpa1_0 PA1_0 VSS 1.6f
Rpa1_1 PA1_0 PA1_1 11
Cpa1_1 PA1_1 VSS 1.6f
Rpa1_2 PA1_1 PA1_2 11
Cpa1_2 PA1_2 VSS 1.6f
Rpa1_3 PA1_2 PA1_3 11
Cpa1_3 PA1_3 VSS 1.6f
Rpa2_0 PA2 PA2_0 11
Cpa2_0 PA2_0 VSS 1.6f
Rpa2_1 PA2_0 PA2_1 11
Cpa2_1 PA2_1 VSS 1.6f
Rpa2_2 PA2_1 PA2_2 11
Cpa2_2 PA2_2 VSS 1.6f
Rpa2_3 PA2_2 PA2_3 11
Cpa2_3 PA2_3 VSS 1.6f
Rpa3_0 PA3 PA3_0 11
Cpa3_0 PA3_0 VSS 1.6f
Rpa3_1 PA3_0 PA3_1 11
Cpa3_1 PA3_1 VSS 1.6f
Rpa3_2 PA3_1 PA3_2 11
Cpa3_2 PA3_2 VSS 1.6f
Rpa3_3 PA3_2 PA3_3 11
Cpa3_3 PA3_3 VSS 1.6f
Rpb0_0 PB0 PB0_0 11
Cpb0_0 PB0_0 VSS 1.6f
Rpb0_1 PB0_0 PB0_1 11
Cpb0_1 PB0_1 VSS 1.6f
Rpb0_2 PB0_1 PB0_2 11
Cpb0_2 PB0_2 VSS 1.6f
Rpb0_3 PB0_2 PB0_3 11
Cpb0_3 PB0_3 VSS 1.6f
Rpb1_0 PB1 PB1_0 11
Cpb1_0 PB1_0 VSS 1.6f
Rpb1_1 PB1_0 PB1_1 11
Cpb1_1 PB1_1 VSS 1.6f
Rpb1_2 PB1_1 PB1_2 11
Cpb1_2 PB1_2 VSS 1.6f
Rpb1_3 PB1_2 PB1_3 11
Cpb1_3 PB1_3 VSS 1.6f
Rpb2_0 PB2 PB2_0 11
Cpb2_0 PB2_0 VSS 1.6f
Rpb2_1 PB2_0 PB2_1 11
Cpb2_1 PB2_1 VSS 1.6f
Rpb2_2 PB2_1 PB2_2 11
Cpb2_2 PB2_2 VSS 1.6f
Rpb2_3 PB2_2 PB2_3 11
Cpb2_3 PB2_3 VSS 1.6f
Rpb3_0 PB3 PB3_0 11
Cpb3_0 PB3_0 VSS 1.6f
Rpb3_1 PB3_0 PB3_1 11
Cpb3_1 PB3_1 VSS 1.6f
Rpb3_2 PB3_1 PB3_2 11
Cpb3_2 PB3_2 VSS 1.6f
Rpb3_3 PB3_2 PB3_3 11
Cpb3_3 PB3_3 VSS 1.6f
Rwen_0 WEN WEN_0 11
Cwen_0 WEN_0 VSS 2.2f
Rwen_1 WEN_0 WEN_1 11
Cwen_1 WEN_1 VSS 2.2f
Rwen_2 WEN_1 WEN_2 11
Cwen_2 WEN_2 VSS 2.2f
Rwen_3 WEN_2 WEN_3 11
Cwen_3 WEN_3 VSS 2.2f
Rwen_4 WEN_3 WEN_4 2.7
Cwen_4 WEN_4 VSS 0.54f
Rren_0 REN REN_0 11
Cren_0 REN_0 VSS 2.2f
Rren_1 REN_0 REN_1 11
Cren_1 REN_1 VSS 2.2f
Rren_2 REN_1 REN_2 11
Cren_2 REN_2 VSS 2.2f
Rren_3 REN_2 REN_3 11
Cren_3 REN_3 VSS 2.2f
Rren_4 REN_3 REN_4 2.7
Cren_4 REN_4 VSS 0.54f

* wordline drivers
Xrow0 PA0_0 PB0_0 WEN_0 REN_0 WWL0 RWL0 VDD VSS wl_driver
Xrow1 PA1_0 PB0_0 WEN_0 REN_0 WWL1 RWL1 VDD VSS wl_driver
Xrow2 PA2_0 PB0_0 WEN_0 REN_0 WWL2 RWL2 VDD VSS wl_driver
Xrow3 PA3_0 PB0_0 WEN_0 REN_0 WWL3 RWL3 VDD VSS wl_driver
Xrow4 PA0_1 PB1_1 WEN_1 REN_1 WWL4 RWL4 VDD VSS wl_driver
Xrow5 PA1_1 PB1_1 WEN_1 REN_1 WWL5 RWL5 VDD VSS wl_driver
Xrow6 PA2_1 PB1_1 WEN_1 REN_1 WWL6 RWL6 VDD VSS wl_driver
Xrow7 PA3_1 PB1_1 WEN_1 REN_1 WWL7 RWL7 VDD VSS wl_driver
Xrow8 PA0_2 PB2_2 WEN_2 REN_2 WWL8 RWL8 VDD VSS wl_driver
Xrow9 PA1_2 PB2_2 WEN_2 REN_2 WWL9 RWL9 VDD VSS wl_driver
Xrow10 PA2_2 PB2_2 WEN_2 REN_2 WWL10 RWL10 VDD VSS wl_driver
Xrow11 PA3_2 PB2_2 WEN_2 REN_2 WWL11 RWL11 VDD VSS wl_driver
Xrow12 PA0_3 PB3_3 WEN_3 REN_3 WWL12 RWL12 VDD VSS wl_driver
Xrow13 PA1_3 PB3_3 WEN_3 REN_3 WWL13 RWL13 VDD VSS wl_driver
Xrow14 PA2_3 PB3_3 WEN_3 REN_3 WWL14 RWL14 VDD VSS wl_driver
Xrow15 PA3_3 PB3_3 WEN_3 REN_3 WWL15 RWL15 VDD VSS wl_driver

* The replica's row driver sits above row 15, at the far end of WEN and REN, and is always selected,
* so its wordlines rise and fall with the latest real ones.
Xdummy VDD VDD WEN_4 REN_4 DWWL DRWL VDD VSS wl_driver

.ends row_decoder
