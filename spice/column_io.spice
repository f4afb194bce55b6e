* One column of periphery: write driver, read bitline precharge and sense
.subckt column_io D WDEN PCHB SE WBL WBLB RBL Q VDD VSS
Xwrite D WDEN WBL WBLB RBL VDD VSS write_driver
Xprecharge PCHB RBL WBL WBLB VDD rbl_precharge
Xsense RBL SE Q D SO VDD VSS read_sense
.ends column_io
