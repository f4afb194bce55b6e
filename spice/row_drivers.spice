* Row-driver column: the 16 row drivers and the dummy row's driver, as the assembly draws them
.subckt row_drivers PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WEN REN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DWWL DRWL VDD VSS

* Every predecoded line, WEN and REN run as tracks past every driver, so their wire is in the
* extracted drivers. Row r takes PA(r mod 4) and PB(r div 4) by a via onto its own PA and PB bars.
Xrow0 PA0 PB0 WEN REN WWL0 RWL0 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow1 PA1 PB0 WEN REN WWL1 RWL1 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow2 PA2 PB0 WEN REN WWL2 RWL2 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow3 PA3 PB0 WEN REN WWL3 RWL3 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow4 PA0 PB1 WEN REN WWL4 RWL4 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow5 PA1 PB1 WEN REN WWL5 RWL5 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow6 PA2 PB1 WEN REN WWL6 RWL6 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow7 PA3 PB1 WEN REN WWL7 RWL7 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow8 PA0 PB2 WEN REN WWL8 RWL8 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow9 PA1 PB2 WEN REN WWL9 RWL9 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow10 PA2 PB2 WEN REN WWL10 RWL10 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow11 PA3 PB2 WEN REN WWL11 RWL11 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow12 PA0 PB3 WEN REN WWL12 RWL12 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow13 PA1 PB3 WEN REN WWL13 RWL13 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow14 PA2 PB3 WEN REN WWL14 RWL14 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
Xrow15 PA3 PB3 WEN REN WWL15 RWL15 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver

* The dummy row's driver sits above row 15 with its bars on VDD, so it is always selected and its
* wordlines rise and fall with the latest real ones.
Xdummy VDD VDD WEN REN DWWL DRWL PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS wl_driver
.ends row_drivers
