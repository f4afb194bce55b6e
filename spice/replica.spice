* Replica read path: SE = CLK & (replica RBL has fallen through the sense trip)
.subckt replica DRBL PCHB CLK SE VDD VSS

* The dummy row, replica column and replica cell are drawn in the core, so DRBL arrives here
* loaded and discharged like a real RBL. The replica slice under the replica column precharges
* and senses it like a real column, and its RDONE falls once its sense output has risen.
* WDEN only passes through the slice, so it is tied low here.
Xslice PCHB VSS DRBL RDONE VDD VSS replica_slice

* RDONE back past the 16 columns to control, 65 um of metal2 at 0.9 ohm/um and 0.18 fF/um
Rdone_a RDONE rdone_mid 29.25
Cdone_a rdone_mid VSS 5.85f
Rdone_b rdone_mid rdone_far 29.25
Cdone_b rdone_far VSS 5.85f

Xenable CLK rdone_far SE VDD VSS sense_enable
.ends replica
