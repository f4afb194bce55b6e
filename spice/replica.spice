* Replica column: SE = CLK & (dummy RBL has fallen through the sense trip)
.subckt replica RWL WWL PCHB CLK SE RWLEND WWLEND VDD VSS

* The dummy row's wordlines come from the decoder's row driver at the far end of WEN and REN,
* and are loaded like a real row. Their far ends time the precharge and the write drivers' release.

* dummy RWL wire
Rrwl1 RWL DRWL1 3
Crwl1 DRWL1 VSS 0.45f
Rrwl2 DRWL1 DRWL2 3
Crwl2 DRWL2 VSS 0.45f
Rrwl3 DRWL2 DRWL3 3
Crwl3 DRWL3 VSS 0.45f
Rrwl4 DRWL3 DRWL4 3
Crwl4 DRWL4 VSS 0.45f
Rrwl5 DRWL4 DRWL5 3
Crwl5 DRWL5 VSS 0.45f
Rrwl6 DRWL5 DRWL6 3
Crwl6 DRWL6 VSS 0.45f
Rrwl7 DRWL6 DRWL7 3
Crwl7 DRWL7 VSS 0.45f
Rrwl8 DRWL7 DRWL8 3
Crwl8 DRWL8 VSS 0.45f
Rrwl9 DRWL8 DRWL9 3
Crwl9 DRWL9 VSS 0.45f
Rrwl10 DRWL9 DRWL10 3
Crwl10 DRWL10 VSS 0.45f
Rrwl11 DRWL10 DRWL11 3
Crwl11 DRWL11 VSS 0.45f
Rrwl12 DRWL11 DRWL12 3
Crwl12 DRWL12 VSS 0.45f
Rrwl13 DRWL12 DRWL13 3
Crwl13 DRWL13 VSS 0.45f
Rrwl14 DRWL13 DRWL14 3
Crwl14 DRWL14 VSS 0.45f
Rrwl15 DRWL14 DRWL15 3
Crwl15 DRWL15 VSS 0.45f
Rrwl16 DRWL15 RWLEND 3
Crwl16 RWLEND VSS 0.45f

* dummy WWL wire
Rwwl1 WWL DWWL1 3
Cwwl1 DWWL1 VSS 0.45f
Rwwl2 DWWL1 DWWL2 3
Cwwl2 DWWL2 VSS 0.45f
Rwwl3 DWWL2 DWWL3 3
Cwwl3 DWWL3 VSS 0.45f
Rwwl4 DWWL3 DWWL4 3
Cwwl4 DWWL4 VSS 0.45f
Rwwl5 DWWL4 DWWL5 3
Cwwl5 DWWL5 VSS 0.45f
Rwwl6 DWWL5 DWWL6 3
Cwwl6 DWWL6 VSS 0.45f
Rwwl7 DWWL6 DWWL7 3
Cwwl7 DWWL7 VSS 0.45f
Rwwl8 DWWL7 DWWL8 3
Cwwl8 DWWL8 VSS 0.45f
Rwwl9 DWWL8 DWWL9 3
Cwwl9 DWWL9 VSS 0.45f
Rwwl10 DWWL9 DWWL10 3
Cwwl10 DWWL10 VSS 0.45f
Rwwl11 DWWL10 DWWL11 3
Cwwl11 DWWL11 VSS 0.45f
Rwwl12 DWWL11 DWWL12 3
Cwwl12 DWWL12 VSS 0.45f
Rwwl13 DWWL12 DWWL13 3
Cwwl13 DWWL13 VSS 0.45f
Rwwl14 DWWL13 DWWL14 3
Cwwl14 DWWL14 VSS 0.45f
Rwwl15 DWWL14 DWWL15 3
Cwwl15 DWWL15 VSS 0.45f
Rwwl16 DWWL15 WWLEND 3
Cwwl16 WWLEND VSS 0.45f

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
Crbl1 DRBL1 VSS 0.3f
Rrbl2 DRBL1 DRBL2 2
Crbl2 DRBL2 VSS 0.3f
Rrbl3 DRBL2 DRBL3 2
Crbl3 DRBL3 VSS 0.3f
Rrbl4 DRBL3 DRBL4 2
Crbl4 DRBL4 VSS 0.3f
Rrbl5 DRBL4 DRBL5 2
Crbl5 DRBL5 VSS 0.3f
Rrbl6 DRBL5 DRBL6 2
Crbl6 DRBL6 VSS 0.3f
Rrbl7 DRBL6 DRBL7 2
Crbl7 DRBL7 VSS 0.3f
Rrbl8 DRBL7 DRBL8 2
Crbl8 DRBL8 VSS 0.3f
Rrbl9 DRBL8 DRBL9 2
Crbl9 DRBL9 VSS 0.3f
Rrbl10 DRBL9 DRBL10 2
Crbl10 DRBL10 VSS 0.3f
Rrbl11 DRBL10 DRBL11 2
Crbl11 DRBL11 VSS 0.3f
Rrbl12 DRBL11 DRBL12 2
Crbl12 DRBL12 VSS 0.3f
Rrbl13 DRBL12 DRBL13 2
Crbl13 DRBL13 VSS 0.3f
Rrbl14 DRBL13 DRBL14 2
Crbl14 DRBL14 VSS 0.3f
Rrbl15 DRBL14 DRBL15 2
Crbl15 DRBL15 VSS 0.3f
Rrbl16 DRBL15 DRBL16 2
Crbl16 DRBL16 VSS 0.3f

* precharge and sense as on a real RBL
* The latch is held open, so RDONE follows the sense output through the same
* latch and buffer stages that a real column's data takes.
Xprecharge PCHB DRBL0 VDD rbl_precharge
Xsense DRBL0 VDD RDONE VDD VSS read_sense

Xenable CLK RDONE SE VDD VSS sense_enable
.ends replica
