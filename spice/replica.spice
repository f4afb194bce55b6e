* Replica read path: SE = CLK & (replica RBL has fallen through the sense trip)
.subckt replica DRBL PCHB CLK SE VDD VSS

* The replica's dummy row, replica column and replica cell are drawn in the core, so its RBL
* (DRBL) arrives here loaded and discharged like a real one.

* precharge and sense as on a real RBL
* The latch is held open, so RDONE follows the sense output through the same
* latch and buffer stages that a real column's data takes.
Xprecharge PCHB DRBL VDD VSS VDD rbl_precharge
Xsense DRBL VDD RDONE VSS SO VDD VSS read_sense

Xenable CLK RDONE SE VDD VSS sense_enable
.ends replica
