* Sense enable: SE = CLK and RDONE low, RDONE from the replica slice in the periphery row
.subckt replica RDONE CLK SE VDD VSS

* RDONE back past the 16 columns to control, 65 um of metal2 at 0.9 ohm/um and 0.18 fF/um
Rdone_a RDONE rdone_mid 29.25
Cdone_a rdone_mid VSS 5.85f
Rdone_b rdone_mid rdone_far 29.25
Cdone_b rdone_far VSS 5.85f

Xenable CLK rdone_far SE VDD VSS sense_enable
.ends replica
