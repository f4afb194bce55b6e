* Input latches and the timing of the wordlines, precharge, write drivers and sense enable

* input latches with their clock buffer, enables and wires, on their own for the port timing bench
.subckt control_inputs CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DWWL DRWL AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WER RER CLKI WLEN VDD VSS

* clock buffer
* WLEN is the second gate after CLK. Nothing waits out the decode, because the latches have
* settled the address and the enables while CLK was low.
Xclock_in CLK clkn VDD VSS inv_4
Xclock_out clkn CLKI VDD VSS inv_4
Xwlen clkn WLEN VDD VSS inv_4

* dummy wordlines off
* The NOR trips near half VDD on the later of the two falling lines, and the four inverters wait
* out the rest of the fall to 10% of VDD before any latch may open. A lumped row in the control
* bench falls to 10% up to 40 ps after the dummy row at ff, which two inverters did not cover.
Xdummy_off DWWL DRWL dummy_off_a VDD VSS nor2
Xdummy_off_b dummy_off_a dummy_off_b VDD VSS inv
Xdummy_off_c dummy_off_b dummy_off_c VDD VSS inv
Xdummy_off_d dummy_off_c dummy_off_d VDD VSS inv
Xdummy_off_e dummy_off_d dummy_off VDD VSS inv

* latch enables, open while CLK is low and the dummy row is off, shut at the CLK rise
* Each inv_4 has two nand2 in front of it, because one nand2 took 0.25 ns at tt to shut the D
* latches after CLK, and every picosecond of that must be paid again in the hold delays and setup.
Xopen_gate_a clkn dummy_off open_n VDD VSS nand2
Xopen_gate_b clkn dummy_off open_n VDD VSS nand2
Xopen open_n open VDD VSS inv_4
Xopen_data_gate_a clkn dummy_off open_data_na VDD VSS nand2
Xopen_data_gate_b clkn dummy_off open_data_na VDD VSS nand2
Xopen_data_a open_data_na open_data VDD VSS inv_4
Xopen_data_gate_c clkn dummy_off open_data_nb VDD VSS nand2
Xopen_data_gate_d clkn dummy_off open_data_nb VDD VSS nand2
Xopen_data_b open_data_nb open_data VDD VSS inv_4

* enable wires
* Metal2 at minimum width, 0.9 ohm/um and 0.18 fF/um as in the decoder. The enables start in the
* corner between the decoder and the columns. One runs 20 um to the six latches of A, WE and RE,
* the other 51 um under the 16 columns to the D latches, lumped at every fourth column (12.8 um).
Ropen_c1 open open_c1 9
Copen_c1 open_c1 VSS 1.8f
Ropen_c2 open_c1 open_c2 9
Copen_c2 open_c2 VSS 1.8f
Ropen_d0 open_data open_d0 11.5
Copen_d0 open_d0 VSS 2.3f
Ropen_d1 open_d0 open_d1 11.5
Copen_d1 open_d1 VSS 2.3f
Ropen_d2 open_d1 open_d2 11.5
Copen_d2 open_d2 VSS 2.3f
Ropen_d3 open_d2 open_d3 11.5
Copen_d3 open_d3 VSS 2.3f

* D pins to their latches, 10 um each
Rd0 D0 d0_in 9
Cd0 d0_in VSS 1.8f
Rd1 D1 d1_in 9
Cd1 d1_in VSS 1.8f
Rd2 D2 d2_in 9
Cd2 d2_in VSS 1.8f
Rd3 D3 d3_in 9
Cd3 d3_in VSS 1.8f
Rd4 D4 d4_in 9
Cd4 d4_in VSS 1.8f
Rd5 D5 d5_in 9
Cd5 d5_in VSS 1.8f
Rd6 D6 d6_in 9
Cd6 d6_in VSS 1.8f
Rd7 D7 d7_in 9
Cd7 d7_in VSS 1.8f
Rd8 D8 d8_in 9
Cd8 d8_in VSS 1.8f
Rd9 D9 d9_in 9
Cd9 d9_in VSS 1.8f
Rd10 D10 d10_in 9
Cd10 d10_in VSS 1.8f
Rd11 D11 d11_in 9
Cd11 d11_in VSS 1.8f
Rd12 D12 d12_in 9
Cd12 d12_in VSS 1.8f
Rd13 D13 d13_in 9
Cd13 d13_in VSS 1.8f
Rd14 D14 d14_in 9
Cd14 d14_in VSS 1.8f
Rd15 D15 d15_in 9
Cd15 d15_in VSS 1.8f

* input latches, each behind a short delay that moves its hold window past the time the enable
* takes to shut after CLK, so that a kit register launching the inputs 0.12 ns after CLK holds them
Xhold_a0 A0 a0_held VDD VSS hold_delay
Xlatch_a0 a0_held open_c1 AR0 VDD VSS latch
Xhold_a1 A1 a1_held VDD VSS hold_delay
Xlatch_a1 a1_held open_c1 AR1 VDD VSS latch
Xhold_a2 A2 a2_held VDD VSS hold_delay
Xlatch_a2 a2_held open_c2 AR2 VDD VSS latch
Xhold_a3 A3 a3_held VDD VSS hold_delay
Xlatch_a3 a3_held open_c2 AR3 VDD VSS latch
Xhold_d0 d0_in d0_held VDD VSS hold_delay
Xlatch_d0 d0_held open_d0 DR0 VDD VSS latch
Xhold_d1 d1_in d1_held VDD VSS hold_delay
Xlatch_d1 d1_held open_d0 DR1 VDD VSS latch
Xhold_d2 d2_in d2_held VDD VSS hold_delay
Xlatch_d2 d2_held open_d0 DR2 VDD VSS latch
Xhold_d3 d3_in d3_held VDD VSS hold_delay
Xlatch_d3 d3_held open_d0 DR3 VDD VSS latch
Xhold_d4 d4_in d4_held VDD VSS hold_delay
Xlatch_d4 d4_held open_d1 DR4 VDD VSS latch
Xhold_d5 d5_in d5_held VDD VSS hold_delay
Xlatch_d5 d5_held open_d1 DR5 VDD VSS latch
Xhold_d6 d6_in d6_held VDD VSS hold_delay
Xlatch_d6 d6_held open_d1 DR6 VDD VSS latch
Xhold_d7 d7_in d7_held VDD VSS hold_delay
Xlatch_d7 d7_held open_d1 DR7 VDD VSS latch
Xhold_d8 d8_in d8_held VDD VSS hold_delay
Xlatch_d8 d8_held open_d2 DR8 VDD VSS latch
Xhold_d9 d9_in d9_held VDD VSS hold_delay
Xlatch_d9 d9_held open_d2 DR9 VDD VSS latch
Xhold_d10 d10_in d10_held VDD VSS hold_delay
Xlatch_d10 d10_held open_d2 DR10 VDD VSS latch
Xhold_d11 d11_in d11_held VDD VSS hold_delay
Xlatch_d11 d11_held open_d2 DR11 VDD VSS latch
Xhold_d12 d12_in d12_held VDD VSS hold_delay
Xlatch_d12 d12_held open_d3 DR12 VDD VSS latch
Xhold_d13 d13_in d13_held VDD VSS hold_delay
Xlatch_d13 d13_held open_d3 DR13 VDD VSS latch
Xhold_d14 d14_in d14_held VDD VSS hold_delay
Xlatch_d14 d14_held open_d3 DR14 VDD VSS latch
Xhold_d15 d15_in d15_held VDD VSS hold_delay
Xlatch_d15 d15_held open_d3 DR15 VDD VSS latch
Xhold_we WE we_held VDD VSS hold_delay
Xlatch_we we_held open_c2 WER VDD VSS latch
Xhold_re RE re_held VDD VSS hold_delay
Xlatch_re re_held open_c2 RER VDD VSS latch
.ends control_inputs

.subckt control CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WLEN WER RER PCHB WDEN SE DWWL DRWL RDONE VDD VSS

Xinputs CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DWWL DRWL AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WER RER clki WLEN VDD VSS control_inputs

* read bitline precharge, off while CLK is high and until the dummy row's RWL has fallen
* The four inverters cover the fall of the far-end RWL from the gate threshold to 10% of VDD.
* Two were enough for row 15, but a lumped row of the control bench, 45 fF on its driver's node,
* reached 10% 37 ps after the dummy row at ff and left 43 ps against the 50 ps rule.
Xrwl_late_a DRWL rwl_late_a VDD VSS inv
Xrwl_late_b rwl_late_a rwl_late_b VDD VSS inv
Xrwl_late_c rwl_late_b rwl_late_n VDD VSS inv
Xrwl_late_d rwl_late_n rwl_late VDD VSS inv
Xprecharge_gate clki rwl_late precharge_n VDD VSS nor2
Xprecharge_a precharge_n PCHB VDD VSS inv_4
Xprecharge_b precharge_n PCHB VDD VSS inv_4

* write drivers, on in a write cycle from the CLK rise until the dummy row's WWL has fallen
* The latched WE settles while CLK is low, so a read or idle cycle right after a write never opens
* the drivers.
Xwwl_late_a DWWL wwl_late_a VDD VSS inv
Xwwl_late_b wwl_late_a wwl_late_b VDD VSS inv
Xwwl_late_c wwl_late_b wwl_late_n VDD VSS inv
Xwindow_clock clki clkn_window VDD VSS inv
Xwrite_window clkn_window wwl_late_n write_window VDD VSS nand2
Xwrite_gate WER write_window wden_n VDD VSS nand2
Xwrite_a wden_n WDEN VDD VSS inv_4
Xwrite_b wden_n WDEN VDD VSS inv_4

* replica read: the dummy row is driven by the decoder's REN, which rises only in a read cycle
* (WE has priority), so SE never rises in a write or idle cycle
Xreplica RDONE clki SE VDD VSS replica
.ends control
