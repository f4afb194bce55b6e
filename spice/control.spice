* Input registers and the timing of the wordlines, precharge, write drivers and sense enable
.subckt control CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WLEN WER RER PCHB WDEN SE VDD VSS

* clock buffer for 22 registers
Xclock_in CLK clkn VDD VSS inv
Xclock_a clkn clki VDD VSS inv_4
Xclock_b clkn clki VDD VSS inv_4

* input registers
Xregister_a0 A0 clki AR0 VDD VSS dff
Xregister_a1 A1 clki AR1 VDD VSS dff
Xregister_a2 A2 clki AR2 VDD VSS dff
Xregister_a3 A3 clki AR3 VDD VSS dff
Xregister_d0 D0 clki DR0 VDD VSS dff
Xregister_d1 D1 clki DR1 VDD VSS dff
Xregister_d2 D2 clki DR2 VDD VSS dff
Xregister_d3 D3 clki DR3 VDD VSS dff
Xregister_d4 D4 clki DR4 VDD VSS dff
Xregister_d5 D5 clki DR5 VDD VSS dff
Xregister_d6 D6 clki DR6 VDD VSS dff
Xregister_d7 D7 clki DR7 VDD VSS dff
Xregister_d8 D8 clki DR8 VDD VSS dff
Xregister_d9 D9 clki DR9 VDD VSS dff
Xregister_d10 D10 clki DR10 VDD VSS dff
Xregister_d11 D11 clki DR11 VDD VSS dff
Xregister_d12 D12 clki DR12 VDD VSS dff
Xregister_d13 D13 clki DR13 VDD VSS dff
Xregister_d14 D14 clki DR14 VDD VSS dff
Xregister_d15 D15 clki DR15 VDD VSS dff
Xregister_we WE clki WER VDD VSS dff
Xregister_re RE clki RER VDD VSS dff

* WLEN rises once the registered address has crossed the predecoders, and falls with CLK.
* The chain is built of the decoder's own gates so that it tracks them over the corners.
Xdelay1 clki delay1 VDD VSS inv
Xdelay2 delay1 delay2 VDD VSS inv
Xdelay3 delay2 delay3 VDD VSS inv
Xdelay4 delay3 delay4 VDD VSS inv
Xdelay5 delay4 delay5 VDD VSS inv
Xdelay6 delay5 delay6 VDD VSS inv
Xdelay7 delay6 delay7 VDD VSS inv
Xdelay8 delay7 delay8 VDD VSS inv
Xdelay9 delay8 delay9 VDD VSS inv
Xdelay10 delay9 delay10 VDD VSS inv
Xdelay11 delay10 delay11 VDD VSS inv
Xdelay12 delay11 delay12 VDD VSS inv
Xwlen_gate clki delay12 wlen_n VDD VSS nand2
Xwlen wlen_n WLEN VDD VSS inv_4

* Precharge and the write drivers' release wait for the wordlines to fall after WLEN.
Xlate1 WLEN late1 VDD VSS inv
Xlate2 late1 late2 VDD VSS inv
Xlate3 late2 late3 VDD VSS inv
Xlate4 late3 late4 VDD VSS inv
Xlate5 late4 late5 VDD VSS inv
Xlate6 late5 late6 VDD VSS inv

* read bitline precharge, off while CLK is high and until RWL is low
Xprecharge_gate clki late4 precharge_n VDD VSS nor2
Xprecharge_a precharge_n PCHB VDD VSS inv_4
Xprecharge_b precharge_n PCHB VDD VSS inv_4

* write drivers, on in a write cycle from CLK high until WWL is low
Xwrite_hold_gate clki late6 write_hold_n VDD VSS nor2
Xwrite_hold write_hold_n write_hold VDD VSS inv
Xwrite_gate WER write_hold wden_n VDD VSS nand2
Xwrite_a wden_n WDEN VDD VSS inv_4
Xwrite_b wden_n WDEN VDD VSS inv_4

* replica read: only in a read cycle (WE has priority), so SE never rises in a write or idle cycle
Xwe_n WER wer_n VDD VSS inv
Xreplica_gate WLEN RER wer_n replica_n VDD VSS nand3
Xreplica_enable replica_n replica_en VDD VSS inv
Xreplica replica_en PCHB clki SE VDD VSS replica
.ends control
