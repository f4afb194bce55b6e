* Replica column: SE = CLK & (dummy RBL has fallen through the sense trip)
.subckt replica REN PCHB CLK SE VDD VSS

* dummy RWL driver
Xdriver VDD VDD VSS REN DWWL DRWL0 VDD VSS wl_driver

* dummy RWL wire
Rrwl1 DRWL0 DRWL1 3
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
Rrwl16 DRWL15 DRWL16 3
Crwl16 DRWL16 VSS 0.45f

* dummy row, checkerboard
* A cell that stores 1 sits on a grounded RBL stub, so the row loads the dummy RWL
* like a real one without a read current through every other cell.
Xrow1 VSS DRWL1 VDD VDD VDD VSS VDD VDD VSS bitcell8t
Xrow2 VSS DRWL2 VDD VDD VSS VDD VSS VDD VSS bitcell8t
Xrow3 VSS DRWL3 VDD VDD VDD VSS VDD VDD VSS bitcell8t
Xrow4 VSS DRWL4 VDD VDD VSS VDD VSS VDD VSS bitcell8t
Xrow5 VSS DRWL5 VDD VDD VDD VSS VDD VDD VSS bitcell8t
Xrow6 VSS DRWL6 VDD VDD VSS VDD VSS VDD VSS bitcell8t
Xrow7 VSS DRWL7 VDD VDD VDD VSS VDD VDD VSS bitcell8t
Xrow8 VSS DRWL8 VDD VDD VSS VDD VSS VDD VSS bitcell8t
Xrow9 VSS DRWL9 VDD VDD VDD VSS VDD VDD VSS bitcell8t
Xrow10 VSS DRWL10 VDD VDD VSS VDD VSS VDD VSS bitcell8t
Xrow11 VSS DRWL11 VDD VDD VDD VSS VDD VDD VSS bitcell8t
Xrow12 VSS DRWL12 VDD VDD VSS VDD VSS VDD VSS bitcell8t
Xrow13 VSS DRWL13 VDD VDD VDD VSS VDD VDD VSS bitcell8t
Xrow14 VSS DRWL14 VDD VDD VSS VDD VSS VDD VSS bitcell8t
Xrow15 VSS DRWL15 VDD VDD VDD VSS VDD VDD VSS bitcell8t

* replica cell at the far end of both dummy lines, always storing 1
Xcell VSS DRWL16 VDD VDD DRBL16 VDD VSS VDD VSS bitcell8t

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
