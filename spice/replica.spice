* Replica column: SE = CLK & (dummy RBL has fallen through the sense trip)
.subckt replica RWL WWL PCHB CLK SE RWLEND WWLEND VDD VSS

* The dummy row's wordlines come from the decoder's row driver at the far end of WEN and REN,
* and are loaded like a real row. Their far ends time the precharge and the write drivers' release.

* dummy RWL wire
* The extracted cells carry their own wiring capacitance but no resistance, so only each
* segment's resistor is left here.
Rrwl1 RWL DRWL1 3
Rrwl2 DRWL1 DRWL2 3
Rrwl3 DRWL2 DRWL3 3
Rrwl4 DRWL3 DRWL4 3
Rrwl5 DRWL4 DRWL5 3
Rrwl6 DRWL5 DRWL6 3
Rrwl7 DRWL6 DRWL7 3
Rrwl8 DRWL7 DRWL8 3
Rrwl9 DRWL8 DRWL9 3
Rrwl10 DRWL9 DRWL10 3
Rrwl11 DRWL10 DRWL11 3
Rrwl12 DRWL11 DRWL12 3
Rrwl13 DRWL12 DRWL13 3
Rrwl14 DRWL13 DRWL14 3
Rrwl15 DRWL14 DRWL15 3
Rrwl16 DRWL15 RWLEND 3

* dummy WWL wire
Rwwl1 WWL DWWL1 3
Rwwl2 DWWL1 DWWL2 3
Rwwl3 DWWL2 DWWL3 3
Rwwl4 DWWL3 DWWL4 3
Rwwl5 DWWL4 DWWL5 3
Rwwl6 DWWL5 DWWL6 3
Rwwl7 DWWL6 DWWL7 3
Rwwl8 DWWL7 DWWL8 3
Rwwl9 DWWL8 DWWL9 3
Rwwl10 DWWL9 DWWL10 3
Rwwl11 DWWL10 DWWL11 3
Rwwl12 DWWL11 DWWL12 3
Rwwl13 DWWL12 DWWL13 3
Rwwl14 DWWL13 DWWL14 3
Rwwl15 DWWL14 DWWL15 3
Rwwl16 DWWL15 WWLEND 3

* dummy row, checkerboard
* A cell that stores 1 sits on a grounded RBL stub, and each write bitline is tied to the node
* behind its pass gate, so the row loads both dummy wordlines like a real one and draws no current.
Xrow1 DWWL1 DRWL1 VSS VDD VDD VSS VDD VDD VSS bitcell8t
Xrow2 DWWL2 DRWL2 VDD VSS VSS VDD VSS VDD VSS bitcell8t
Xrow3 DWWL3 DRWL3 VSS VDD VDD VSS VDD VDD VSS bitcell8t
Xrow4 DWWL4 DRWL4 VDD VSS VSS VDD VSS VDD VSS bitcell8t
Xrow5 DWWL5 DRWL5 VSS VDD VDD VSS VDD VDD VSS bitcell8t
Xrow6 DWWL6 DRWL6 VDD VSS VSS VDD VSS VDD VSS bitcell8t
Xrow7 DWWL7 DRWL7 VSS VDD VDD VSS VDD VDD VSS bitcell8t
Xrow8 DWWL8 DRWL8 VDD VSS VSS VDD VSS VDD VSS bitcell8t
Xrow9 DWWL9 DRWL9 VSS VDD VDD VSS VDD VDD VSS bitcell8t
Xrow10 DWWL10 DRWL10 VDD VSS VSS VDD VSS VDD VSS bitcell8t
Xrow11 DWWL11 DRWL11 VSS VDD VDD VSS VDD VDD VSS bitcell8t
Xrow12 DWWL12 DRWL12 VDD VSS VSS VDD VSS VDD VSS bitcell8t
Xrow13 DWWL13 DRWL13 VSS VDD VDD VSS VDD VDD VSS bitcell8t
Xrow14 DWWL14 DRWL14 VDD VSS VSS VDD VSS VDD VSS bitcell8t
Xrow15 DWWL15 DRWL15 VSS VDD VDD VSS VDD VDD VSS bitcell8t

* replica cell at the far end of both dummy lines, always storing 1
Xcell WWLEND RWLEND VDD VSS DRBL16 VDD VSS VDD VSS bitcell8t

* dummy column, other cells storing 1 with RWL low (the leakiest case)
Xcolumn1 VSS VSS VDD VDD DRBL1 VDD VSS VDD VSS bitcell8t
Xcolumn2 VSS VSS VDD VDD DRBL2 VDD VSS VDD VSS bitcell8t
Xcolumn3 VSS VSS VDD VDD DRBL3 VDD VSS VDD VSS bitcell8t
Xcolumn4 VSS VSS VDD VDD DRBL4 VDD VSS VDD VSS bitcell8t
Xcolumn5 VSS VSS VDD VDD DRBL5 VDD VSS VDD VSS bitcell8t
Xcolumn6 VSS VSS VDD VDD DRBL6 VDD VSS VDD VSS bitcell8t
Xcolumn7 VSS VSS VDD VDD DRBL7 VDD VSS VDD VSS bitcell8t
Xcolumn8 VSS VSS VDD VDD DRBL8 VDD VSS VDD VSS bitcell8t
Xcolumn9 VSS VSS VDD VDD DRBL9 VDD VSS VDD VSS bitcell8t
Xcolumn10 VSS VSS VDD VDD DRBL10 VDD VSS VDD VSS bitcell8t
Xcolumn11 VSS VSS VDD VDD DRBL11 VDD VSS VDD VSS bitcell8t
Xcolumn12 VSS VSS VDD VDD DRBL12 VDD VSS VDD VSS bitcell8t
Xcolumn13 VSS VSS VDD VDD DRBL13 VDD VSS VDD VSS bitcell8t
Xcolumn14 VSS VSS VDD VDD DRBL14 VDD VSS VDD VSS bitcell8t
Xcolumn15 VSS VSS VDD VDD DRBL15 VDD VSS VDD VSS bitcell8t

* dummy RBL wire
Rrbl1 DRBL0 DRBL1 2
Rrbl2 DRBL1 DRBL2 2
Rrbl3 DRBL2 DRBL3 2
Rrbl4 DRBL3 DRBL4 2
Rrbl5 DRBL4 DRBL5 2
Rrbl6 DRBL5 DRBL6 2
Rrbl7 DRBL6 DRBL7 2
Rrbl8 DRBL7 DRBL8 2
Rrbl9 DRBL8 DRBL9 2
Rrbl10 DRBL9 DRBL10 2
Rrbl11 DRBL10 DRBL11 2
Rrbl12 DRBL11 DRBL12 2
Rrbl13 DRBL12 DRBL13 2
Rrbl14 DRBL13 DRBL14 2
Rrbl15 DRBL14 DRBL15 2
Rrbl16 DRBL15 DRBL16 2

* precharge and sense as on a real RBL
* The latch is held open, so RDONE follows the sense output through the same
* latch and buffer stages that a real column's data takes.
Xprecharge PCHB DRBL0 VDD rbl_precharge
Xsense DRBL0 VDD RDONE VDD VSS read_sense

Xenable CLK RDONE SE VDD VSS sense_enable
.ends replica
