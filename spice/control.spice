* Input registers and the timing of the wordlines, precharge, write drivers and sense enable

* input registers with their clock buffer and wires, on their own for the port timing bench
.subckt control_registers CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WER RER CLKI VDD VSS

* clock buffer for 22 registers
Xclock_in CLK clkn VDD VSS inv
Xclock_a clkn CLKI VDD VSS inv_4
Xclock_b clkn CLKI VDD VSS inv_4

* clock wire
* Metal2 at minimum width, 0.9 ohm/um and 0.18 fF/um as in the decoder. The buffer sits in the corner
* between the decoder and the columns. One branch runs 20 um to the six registers of A, WE and RE,
* the other 51 um under the 16 columns to the D registers, lumped at every fourth column (12.8 um).
Rclk_c1 CLKI clk_c1 9
Cclk_c1 clk_c1 VSS 1.8f
Rclk_c2 clk_c1 clk_c2 9
Cclk_c2 clk_c2 VSS 1.8f
Rclk_d0 CLKI clk_d0 11.5
Cclk_d0 clk_d0 VSS 2.3f
Rclk_d1 clk_d0 clk_d1 11.5
Cclk_d1 clk_d1 VSS 2.3f
Rclk_d2 clk_d1 clk_d2 11.5
Cclk_d2 clk_d2 VSS 2.3f
Rclk_d3 clk_d2 clk_d3 11.5
Cclk_d3 clk_d3 VSS 2.3f

* D pins to their registers, 10 um each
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

* input registers, each behind a long-channel delay that moves its hold window past the clock
* buffer's insertion delay, so that a kit register launching the inputs 0.12 ns after CLK holds them
Xhold_a0 A0 a0_held VDD VSS hold_delay
Xregister_a0 a0_held clk_c1 AR0 VDD VSS dff
Xhold_a1 A1 a1_held VDD VSS hold_delay
Xregister_a1 a1_held clk_c1 AR1 VDD VSS dff
Xhold_a2 A2 a2_held VDD VSS hold_delay
Xregister_a2 a2_held clk_c2 AR2 VDD VSS dff
Xhold_a3 A3 a3_held VDD VSS hold_delay
Xregister_a3 a3_held clk_c2 AR3 VDD VSS dff
Xhold_d0 d0_in d0_held VDD VSS hold_delay
Xregister_d0 d0_held clk_d0 DR0 VDD VSS dff
Xhold_d1 d1_in d1_held VDD VSS hold_delay
Xregister_d1 d1_held clk_d0 DR1 VDD VSS dff
Xhold_d2 d2_in d2_held VDD VSS hold_delay
Xregister_d2 d2_held clk_d0 DR2 VDD VSS dff
Xhold_d3 d3_in d3_held VDD VSS hold_delay
Xregister_d3 d3_held clk_d0 DR3 VDD VSS dff
Xhold_d4 d4_in d4_held VDD VSS hold_delay
Xregister_d4 d4_held clk_d1 DR4 VDD VSS dff
Xhold_d5 d5_in d5_held VDD VSS hold_delay
Xregister_d5 d5_held clk_d1 DR5 VDD VSS dff
Xhold_d6 d6_in d6_held VDD VSS hold_delay
Xregister_d6 d6_held clk_d1 DR6 VDD VSS dff
Xhold_d7 d7_in d7_held VDD VSS hold_delay
Xregister_d7 d7_held clk_d1 DR7 VDD VSS dff
Xhold_d8 d8_in d8_held VDD VSS hold_delay
Xregister_d8 d8_held clk_d2 DR8 VDD VSS dff
Xhold_d9 d9_in d9_held VDD VSS hold_delay
Xregister_d9 d9_held clk_d2 DR9 VDD VSS dff
Xhold_d10 d10_in d10_held VDD VSS hold_delay
Xregister_d10 d10_held clk_d2 DR10 VDD VSS dff
Xhold_d11 d11_in d11_held VDD VSS hold_delay
Xregister_d11 d11_held clk_d2 DR11 VDD VSS dff
Xhold_d12 d12_in d12_held VDD VSS hold_delay
Xregister_d12 d12_held clk_d3 DR12 VDD VSS dff
Xhold_d13 d13_in d13_held VDD VSS hold_delay
Xregister_d13 d13_held clk_d3 DR13 VDD VSS dff
Xhold_d14 d14_in d14_held VDD VSS hold_delay
Xregister_d14 d14_held clk_d3 DR14 VDD VSS dff
Xhold_d15 d15_in d15_held VDD VSS hold_delay
Xregister_d15 d15_held clk_d3 DR15 VDD VSS dff
Xhold_we WE we_held VDD VSS hold_delay
Xregister_we we_held clk_c2 WER VDD VSS dff
Xhold_re RE re_held VDD VSS hold_delay
Xregister_re re_held clk_c2 RER VDD VSS dff
.ends control_registers

.subckt control CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WLEN WER RER PCHB WDEN SE DWWL DRWL DRBL VDD VSS

Xregisters CLK WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WER RER clki VDD VSS control_registers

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

* read bitline precharge, off while CLK is high and until the dummy row's RWL has fallen
* The two inverters cover the fall of the far-end RWL from the gate threshold to 10% of VDD.
* The dummy row is drawn in the core, whose extraction carries no line resistance, so its
* far end is the DRWL net itself.
Xrwl_late_a DRWL rwl_late_n VDD VSS inv
Xrwl_late_b rwl_late_n rwl_late VDD VSS inv
Xprecharge_gate clki rwl_late precharge_n VDD VSS nor2
Xprecharge_a precharge_n PCHB VDD VSS inv_4
Xprecharge_b precharge_n PCHB VDD VSS inv_4

* write drivers, on in a write cycle from WLEN until the dummy row's WWL has fallen
* The window opens with WLEN, which comes after the registered WE has settled, so a read or idle
* cycle right after a write never opens the drivers.
Xwwl_late_a DWWL wwl_late_a VDD VSS inv
Xwwl_late_b wwl_late_a wwl_late_b VDD VSS inv
Xwwl_late_c wwl_late_b wwl_late_n VDD VSS inv
Xwrite_window wlen_n wwl_late_n write_window VDD VSS nand2
Xwrite_gate WER write_window wden_n VDD VSS nand2
Xwrite_a wden_n WDEN VDD VSS inv_4
Xwrite_b wden_n WDEN VDD VSS inv_4

* replica read: the dummy row is driven by the decoder's REN, which rises only in a read cycle
* (WE has priority), so SE never rises in a write or idle cycle
Xreplica DRBL PCHB clki SE VDD VSS replica
.ends control
