# March C- self-test controller

The controller in rtl/march_c.sv tests the Butwing macro through its own ports. Once started, it runs the six March C- elements over the 16 words, one access a clock at 100 MHz on the macro's CLK, and reports whether every read returned what was written, with the first failing word and bit. It uses solid backgrounds only, so a 0 in the algorithm is the word 0x0000 and a 1 is 0xFFFF.

## Interface

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | the macro's CLK, 10 ns |
| reset_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | starts a run when sampled high while no run is in progress |
| Q | in | 16 | the macro's Q |
| A | out | 4 | the macro's A, registered |
| D | out | 16 | the macro's D, registered |
| WE | out | 1 | the macro's WE, registered |
| RE | out | 1 | the macro's RE, registered |
| done | out | 1 | high from the end of a run until the next start or reset |
| pass | out | 1 | high with done when no read failed |
| fail_addr | out | 4 | word of the first failing read |
| fail_bit | out | 4 | lowest failing bit of that read |

Every output comes from a register that reset clears, so the outputs are 0 while reset is held and after it is released, whatever start and Q do.

## Operation

A start that is sampled on a rising edge while the controller is idle begins a run. The run issues 160 accesses on the next 160 edges, in the order below, where up counts A from 0 to 15 and down from 15 to 0.

| Element | Order | Operations | Accesses |
|---|---|---|---|
| M0 | up | w0 | 16 |
| M1 | up | r0, w1 | 32 |
| M2 | up | r1, w0 | 32 |
| M3 | down | r0, w1 | 32 |
| M4 | down | r1, w0 | 32 |
| M5 | up | r0 | 16 |

The element table and the address and step counters that walk it sit in one place, the sequencer. A, D, WE and RE are registered, and the macro registers them again on its next CLK rise. Q is then valid from the macro's CLK-to-Q (1.872 ns at worst over its corners, ss, -40 C in the CI run of 9db9b38) and holds until the next read, so the controller compares it at the edge after that. For example, the read of word 3 in M1 leaves the controller on edge n, is registered by the macro on edge n+1, and its Q is checked on edge n+2 against the value that went out on D with the read (the macro ignores D in a read). This compare is the only one in the design.

A mismatch in any bit of a checked read marks the run as failed, unless an earlier read already did. The first failure keeps its word in fail_addr and the lowest mismatching bit in fail_bit, and later failures change neither. The last read is checked two edges after it is issued, and done and pass are set together on the edge after that, 163 edges after the start was sampled. A start while a run is in progress is ignored, and a start after done clears done, pass, fail_addr and fail_bit and runs again.

| Output | After reset | After a passing run | After a failing run |
|---|---|---|---|
| done | 0 | 1 | 1 |
| pass | 0 | 1 | 0 |
| fail_addr | 0 | 0 | word of the first failing read |
| fail_bit | 0 | 0 | lowest failing bit of that read |

## Testbench against the model

verif/march_c_tb.sv drives the controller against the timed model (model/butwing.sv) with a corner table, typical in CI. The controller's outputs reach the macro 0.3 ns after each clock edge, as they would from a kit register at tt, so the model's setup and hold windows are respected. The testbench plants each fault in the model's memory from outside, after every write the model reports, and checks that the run ends with done, the expected pass, and the expected first failing word and bit. A run also counts as wrong if the macro's pins did not see exactly 80 reads and 80 writes, if WE or RE was ever unknown at a clock edge, or if Q was unknown after any read (the model gives X after a timing violation). The figure `failures` counts the runs with a wrong verdict.

| Fault | Cells | First seen in | Expected report |
|---|---|---|---|
| none | | | pass |
| stuck-at 0 | word 1, bit 15 | M2 | word 1, bit 15 |
| stuck-at 1 | word 15, bit 2 | M1 | word 15, bit 2 |
| transition, 0 to 1 fails | word 6, bit 9 | M2 | word 6, bit 9 |
| transition, 1 to 0 fails | word 11, bit 3 | M3 | word 11, bit 3 |
| coupling, aggressor rises and sets the victim | aggressor word 2 bit 5, victim word 9 bit 12 | M1 | word 9, bit 12 |
| coupling, aggressor rises and clears the victim | aggressor word 14 bit 0, victim word 7 bit 4 | M2 | word 7, bit 4 |
| coupling, aggressor falls and clears the victim | aggressor word 13 bit 1, victim word 4 bit 14 | M4 | word 4, bit 14 |
| coupling, aggressor falls and sets the victim | aggressor word 3 bit 7, victim word 12 bit 10 | M5 | word 12, bit 10 |
| words 5 and 10 aliased | every bit | M1 | word 10, bit 0 |
| none, again | | | pass |

The couplings are idempotent, and each victim lies in a different word from its aggressor. An alias is planted by copying every word written to either address into the other one, which looks from the pins like one word answering to both addresses. After the first alias write of 1s to word 5 in M1, the read of word 10 finds all 16 bits wrong, and bit 0 is the lowest.

`signoff sim signoff/butwing.toml bist --corner tt` (Icarus, the model with its typical table) printed `failures = 0`: both clean runs passed, and each of the nine faults was caught at the word and bit above.

`make bist-corners` runs the same testbench with each of the five corner tables (model/tables/CORNER.txt), outside CI, and fails when a table is missing or a run has failures. With the five tables that `make model-tables` wrote, it printed `failures = 0` at tt, ss, ff, sf and fs.

The planted logic fault (tests/faults/march_down_order.patch) drives the word index straight onto A, so the two down elements run up. March C- then misses the couplings that only a descending pass shows, and on a patched copy `signoff sim signoff/butwing.toml bist --corner tt` printed `failures = 2`.

## Reset test

verif/march_c_reset_tb.sv holds reset from time zero with start and Q unknown, releases it and idles for 8 cycles with Q still unknown, because nothing has been read yet, then starts a run and asserts reset again between clock edges in the middle of it. All 32 output bits are sampled 25 times over these phases, and the figure `unknowns` counts the bits that were X or Z in any sample. `signoff sim signoff/butwing.toml bist_reset --corner tt` printed `unknowns = 0`.

## Flow

`make bist-flow` takes the controller through the stock OpenROAD flow for sky130hd from an empty build folder, up to detailed routing and fill, and then reads the figures from the routed layout in one OpenROAD session (flow/figures.tcl). The flow repairs the slow and fast Liberty corners together (sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v95) with a hold margin of 50 ps. The repair after clock tree synthesis runs only once the SDC has been read again on the built tree, so that the port budgets count from the mean clock arrival at the registers, as though the macro's CLK pin were one more sink of the tree.

| Constraint | Value | Source |
|---|---|---|
| clock | 10 ns | the macro's 100 MHz |
| input delay of Q | 2.8 ns late, 0 early | a bound above the macro's worst CLK-to-Q (1.872 ns at ss, -40 C in the CI run of 9db9b38); it gives no earliest change, so Q is taken as changing at the edge |
| output delay of A, D, WE and RE | 0.5 ns late, 0.1 ns held after the edge | the macro's setup and hold rows, which bound its worst setup (0.487 ns at ss) and hold (0.083 ns at sf) in the same run |
| start, reset_n, done, pass, fail_addr, fail_bit | 2.0 ns late | registers of the processor on the same clock |
| derate | 0.95 early, 1.05 late, cells and nets | |

The kit's Liberty corners are not the macro's corners, so the macro's figures are its worst over all five of its own corners at both Liberty corners.

The figures are read after parasitic extraction of the routed nets (OpenRCX with the platform's rules) at both corners, and the script fails if any endpoint or port is unconstrained. The bist_flow command of the CI run of 9db9b38 printed these figures from the routed layout, with the constraints above (cell count, die, wall and CPU time are from an earlier run of `signoff sim signoff/butwing.toml bist_flow --corner tt` on the previous constraints):

| Figure | Value |
|---|---|
| routing violations (DRC and antenna, after detailed routing) | 0 |
| worst setup slack | 3.292 ns (slow corner, 6.019 ns at fast) |
| worst hold slack | 0.232 ns (fast corner, 0.752 ns at slow) |
| cells after synthesis | 220, 2,032 um2 |
| die | 6,114 um2 at 35% core utilisation |
| wall time | 1 minute 51 s |
| CPU time | 152 s (143 s user, 9 s system), on 2 threads |

The worst setup path runs from Q through the compare to fail_bit, and the worst hold path is between two of the controller's own registers (A to check_address). The run writes only under build/, including its HOME, because Yosys keeps a command history there.
