# Design failures

Each entry is a failure met while building Butwing, with its cause and the fix. The figures quoted are from the runs that showed the failure, on the schematic.

## Bitcell and its benches

### Breakdown spot law came out even
A spot written as `sgn(v)*pwr(v,5)` conducted in one direction whatever the sign of the voltage across it. In ngspice-45 `pwr(x,y)` already returns `sgn(x)*|x|^y`, in the default and the `hs a` compatibility modes alike, so the extra `sgn()` squared the sign away. A two-line deck showed +64 A at -2 V for K = 2. The spots in bench/breakdown.sp and bench/sram6t.sp are written as `v*pow(abs(v),4)`, which does not depend on how `pwr` treats the sign. A spot one grid decade up was checked to draw 5 uA at 1.8 V and -0.156 uA at -0.9 V.

### Drain spot never halved the hold SNM
With a gate-to-drain spot the SNM fell to 394 mV of 723 mV at 2.3 mA and then climbed past the spot-free value (913 mV at 0.5 A), so the sweep never reached half and the run failed. A spot from Q to QB loads both read curves, which then rise with the forced node. The SNM was measured along the diagonal, which equals the largest nested square only while both curves fall, and overstated it by 20 mV at 50 uA and 75 mV at 0.5 mA on this cell. snm::butterfly now checks the read curves and, where one climbs more than 1 mV, bounds each lobe by the crossings of the curves and searches it for the largest square (meas/nested.tcl). tests/snm_rising.test holds a small case with a square of 7/30 V that the diagonal reported as 0.4 V. The drain now halves at 1.25 mA at tt.

### SNM lobes reached past the next crossing
The diagonal measure took the widest gap between the two read curves over their whole shared range, and the nested search took the first two crossings without asking which side of Q = QB the first one lies on. The same-device 6T in read bias at sf crosses five times with no spot (stable points at Q = 0.29 V and 1.62 V, a third one at 0.76 V), so with an 8.9 uA n-source spot the lobe of the Q-high state was read as 22.9 mV, the width of the middle state's lobe, and past the halving point, where the Q-high state no longer exists, it still read about 22 mV. Each lobe now runs from its state's stable point to the next crossing, the stable point must lie on its own side of Q = QB, and a state with no such point reads 0. The same sf run (`signoff sim signoff/butwing.toml sram6t --corner sf`) now reads 16.8 mV at 8.9 uA, 1.8 mV at 10.8 uA and 0 from 15.8 uA on, and its halving current stays at 2.572 uA. tests/snm_lobes.test holds a single crossing, a lobe whose curves stop short of the rails, five crossings and a lost state of either polarity.

### Stable point at a rail lost to rounding
With the lobes bounded by their crossings, the first CI run on the drawn cell printed a halving current of 4.5 uA at ss and 6.6 uA at sf, both at the p-source, against 39.1 uA and 105.6 uA from the same curves. At one spot size the Q-high stable point sat on the last forced point of curve A, (1.62 V, 11 nV), and curve B's first segment ran at 1.62 V plus a rounding error, so the crossing fell just outside A's last segment, the Q-high state read as lost and the SNM as 0, and the sweep stopped there. The crossing search now holds each curve flat for 1% of its sweep past both ends. tests/snm_lobes.test holds the case, and fails without the fix.

### Spot grid too short
The first grid stopped at 2 mA at VDD. The drain location halves only at 4.1 mA at ff, so the 8T grid runs from 0.5 uA to 50 mA. The 6T n-source spot halves the read SNM at 2.6 uA at sf, so the 6T grid starts at 0.05 uA.

### Comparisons in a .control block
`>` in a `let` or `if` of an ngspice .control block is taken as output redirection, which cut the expression and voided a cell leakage run. Decks use `gt`, `lt` and `le`.

### Test cases missing from a clone
The `*.raw` line of .gitignore also hid tests/cases/*.raw, so a fresh clone failed six rawfile and snm tests. .gitignore keeps `!tests/cases/*.raw`.

## Read path

### Q crossing count was not an integer
The first read_access run failed both reads with "Q crossed VDD/2 1.89 times". The crossings had been counted as the mean of the difference of a thresholded Q vector and its one-sample shift, times its length, which is not a count on the simulator's uneven time grid. The bench now compares the first crossing of Q with its last one (`cross=1` and `cross=last`) and fails when they differ.

### Transient trip point read far below the sense threshold
The trip was first taken as the RBL voltage when the sense output crossed VDD/2. That read 0.38 V at tt, 85 C, because RBL keeps falling during the inverter's own delay. trip_v is now the DC switching threshold of a spare read_sense with its RBL forced, and rbl_fall_ns runs from RWL 50% to RBL at that threshold.

### DC trip sweep slowed every run fourfold
Sweeping the spare sense input from 0 to 2 V in 2 mV steps solved the whole bench at each of 1000 points and took a tt run from about 40 s to 3 minutes. The sweep covers 0.4 to 1.4 V in 10 mV steps, and the crossing is interpolated.

### State check passed a cell that lost its set state
With the `.ic` of one column cell removed, the operating point put it at its metastable point (0.81 V on both nodes at tt), and the transient resolved it before the read, so a check that asked only for "within 10% of a rail" passed whichever value the cell took. The check now compares every stored node with the rail its `.ic` set.

### Precharge returned while the read wordline was still on
In the first cut PCHB fell four gates after WLEN, and PCHB 50% came 130 to 210 ps before the far-end RWL was below 10% of VDD at ss, sf, fs and ff, so every column reading a 1 conducted from the precharge device to ground at the end of each read. The inverters after WLEN were faster than the decoder's REN and RWL fall. The precharge now waits for the far end of the replica's dummy RWL, which the decoder's own row driver pulls down with the real ones, through two inverters. The control bench (`signoff sim signoff/butwing.toml control`, schematic) measures 0.11 ns (ff) to 0.30 ns (ss) from the far-end RWL at 10% of VDD to PCHB at 90% of VDD.

### Replica ran ahead of the real read in the macro
The replica's dummy RWL had its own driver on a gate of its own, lighter loaded than the decoder's REN, so in the macro SE rose about 100 ps earlier against the far-end RWL than in read_access (SE margin 265 ps against 412 ps at ss, -40 C), and read_access could not see it because it drove REN and PCHB from sources. The dummy row's driver now sits in the decoder above row 15, at the far end of WEN and REN, and read_access takes CLK through control and the decoder. Its SE margin is 0.417 ns at ss, -40 C (`signoff sim signoff/butwing.toml read_access --corner ss`, schematic).

### Trip sweep of the whole read_access bench was slow
Once read_access held control and the decoder, its DC sweep of the spare sense solved the whole bench at every point with gmin stepping and took longer than both transients. The spare sense is now ramped slowly inside each transient, down in the read of a 0 and up in the read of a 1, and trip_v is the mean of the two crossings. At ss (`signoff sim signoff/butwing.toml read_access --corner ss`, schematic) it reads 0.7821 V against 0.7832 V from the DC sweep at -40 C, and 0.8536 V against 0.8557 V at 85 C. A run at both temperatures takes about 2 minutes, as before.

### read_access solved with Sparse after its reset
The read_access deck set `option klu` in its control block, but `reset` before each of its two transients brings back the netlist's options, so both ran on Sparse. Sparse spends most of the operating point clamping the .ic nodes (10 s of a 14 s analysis at ss, -40 C). The deck now sets `.option klu` on the netlist. The figures moved by at most 1.6 ps at ss and ff, and a run at ss took 117 s of CPU for both temperatures against 171 s before.

### Bench nodes named like control variables
read_access tied its inputs to nodes named high and low, which are also the names of its threshold vectors. After each transient the node vectors shadowed them, and every state check failed. The tie nodes are now tiehigh and tielow.

### Planted read fault that signoff does not count
The first planted read_access fault put the Q buffer of read_sense on the latch's feedback node. Every read_access run then stopped with its own Error lines and printed no access time, and the CI run of 7bea0a3 failed its faults check, because signoff counts a run with no value as no catch, not as a row going from pass to fail. The entry was taken out of signoff/butwing.toml, and the patch stays in tests/faults as a listed miss on the open list. The planted read fault is now a replica that has lost its dummy row and dummy column (tests/faults/replica_unloaded.patch). Its SE then runs ahead of the real read but still after the sense output, so every run gives a value, and the row read_sense_before_se (at least 0.1 ns) fails by value. `signoff sim signoff/butwing.toml read_access --corner C` on a patched copy gave SE margins from 0.017 ns (fs, -40 C) to 0.040 ns (ss, 85 C) at all five corners and both temperatures, against 0.216 to 0.418 ns on the design.

### Keeper droop read as a missing unit prefix
The keeper bench prints the read bitline's droop in mV, and at every corner it is a few hundredths of a millivolt (0.021 mV at sf, 85 C). The CI run of 0b8ca38 failed the keeper_holds_rbl row because signoff took a figure that small against a 100 mV limit for one printed without its unit's prefix. The figure is right, so the bench now lists it under as_printed, and the CI run of ffd1aef passed the row.

### Sense trip lost after the transient
read_sense's bench found its trip point with a DC sweep and then ran the transient, where `$&trip` no longer found the vector, because the transient had made its own plot current. The trip is now kept in a shell variable, as read_access keeps its own.

### Replica fast with its variants on their schematics
Once the dummy row and the replica column moved into the core, their cells were simulated from the variants' schematics until the variants had layout keys, so the replica RBL and the dummy wordlines carried no wire. SE came early: read_access's SE margin fell to 0.153 ns at tt and the replica's bitline time read 27.7% under the model's (`signoff sim signoff/butwing.toml read_access` and `model --corner tt`). With both variants extracted the margin is 0.297 ns and the tracking 1.6% at tt.

### Replica fault no longer seen by the SE margin
The planted replica fault first left the replica column's cells off the replica RBL and was aimed at read_sense_before_se as before. On patched copies the margin stayed at 0.225 ns at ff and 0.350 ns at ss, and still 0.143 ns at ff with the dummy row tied off as well, because the extracted sense leaf's latch and buffer in the replica path keep SE that far behind the far column's sense output even with no load on the replica. The fault is now aimed at replica_tracks_bitline, which reads 59.9% at sf under it, and the miss stays on the open list.

### Spare sense's trip outside its ramp under mismatch
`make read-mismatch` on the drawn core and leaves failed 2 of its 205 runs, samples 29 and 38 at fs, 85 C, with `measure tripnow find(AT): out of interval`: the spare sense's trip lay outside the ramp of 38% to 64% of VDD that read_access uses to find it. Q was right in both. The ramp now runs from 30% to 72% of VDD, which moves the nominal trip by 0.1 mV at tt (`signoff sim signoff/butwing.toml read_access --corner tt`) and no row at all.

### First read after power-up raised no SE
The replica cell where the dummy row meets the replica column was a plain bitcell8t, so its read stack's data gate sat on its own Q. A read_access run at ff, 85 C with that cell holding 0, as it may after power-up with no write, never raised SE and Q kept its old value. The cell is now bitcell8t_replica_cell, whose data gate is drawn to VDD, and read_access always reads with the replica cell holding 0.

### SE driver in a failing model bin
The tapered sense_enable's pull-down was first sized between 5 and 7 um, where nfet_01v8 falls in a model bin that fails in the read_access run at ff, -40 C. The pull-down is 4 um, and SE still rises 10 to 90% in 0.067 ns at ff (`signoff sim signoff/butwing.toml read_access --corner ff`).

## Write path and decoder

### Write drivers opened in the cycle after a write
WDEN was the AND of the registered WE and a window that opened two gates after CLK. In the read or idle cycle right after a write the register still held the 1 for its clock-to-Q, so WDEN pulsed to 68% of VDD at ss, -40 C and pulled WBL and WBLB down to 0.29 V. The window now opens with WLEN, after the registered WE has settled, and closes after the far end of the replica's dummy WWL has fallen, through three inverters. The control bench (`signoff sim signoff/butwing.toml control`, schematic) measures 0.15 ns (ff) to 0.24 ns (ss) from the settled WE to the window, and the write bitlines droop by at most 33 mV in the read and idle cycles.

### Write drivers let go 61 ps after the wordline fell
In the first cut the write drivers were released six gates after WLEN, 61 ps after the far-end WWL fell below 10% of VDD at ff, 85 C. The release now follows the replica's dummy WWL, which is driven from the far end of WEN like the real rows. The control bench measures 0.20 ns at ff and 0.45 ns at ss to WDEN at 90% of VDD.

### write_flip released its drivers before the drawn row driver's WWL fell
With wl_driver extracted, the first whole run on the drawn leaves voided 72 of write_flip's 400 runs at ss (both ends) and sf, -40 C, with `Error: write bitlines released before the wordline was off`. The bench's own sources dropped WEN 0.5 ns before WDEN, and the drawn driver's WWL takes longer than that to fall to 10% at the slow corners. WEN now falls 1.0 ns before WDEN in both writes, which leaves the far-end WWL 0.46 ns below 10% before the release at ss, -40 C (`signoff sim signoff/butwing.toml write_flip --corner ss --samples 0`). In the macro, control times the release from the dummy row's WWL, which write_release_after_wwl holds.

### Input hold longer than a kit register's launch
The first port_timing runs (`signoff sim signoff/butwing.toml port_timing`, schematic) gave a hold of 0.195 ns at ff, 0.232 ns at tt and 0.341 ns at ss, with setup negative (-0.11 to -0.22 ns). The master latches close only after the clock buffer and each register's own clock inverters, so the data had to stay that long after CLK at the pin. A controller register launches the inputs 0.12 ns after CLK at ff and would have broken the hold there. Every input now passes a two-stage long-channel delay (hold_delay) before its register. The first try at L = 1.0 um delayed the data by about 0.7 ns at ff and pushed setup to 0.61 ns; at L = 0.5 um the figures at ff are 0.128 ns setup and -0.035 ns hold.

### Port timing search lost its state between runs
In the first port_timing deck the clock-to-Q of each register was stored with `let` after the reference transient, so it lived in that transient's plot, and the next run's checks read nothing. Vectors that a search keeps must exist in the constant plot before the first analysis, so they are created at the top of the control block.

### Port timing reset the netlist before every transient
The setup and hold searches moved the input edges with `alterparam`, which takes effect only after a `reset`, and each reset set the whole netlist up again before the next of 21 transients. The same `reset` also dropped `option klu`, so every transient ran on Sparse. The deck now alters each input source's PWL in place and runs with Sparse, as it always did. The figures are unchanged at ss and ff, and a run at ss took 150 s of CPU against 186 s before.

### write_flip flagged every cell of the far column as unset
The first tt run failed 45 state checks on the 15 cells that share the far column with the written row. The cells held their data. The expected-bit vector of the checks had the wrong parity for that column. It was fixed, and the same checks catch the unwritable cell of tests/cases/write_flip_stuck.sp.

### write_flip took 31 s a run
With a 2 ps step in the `tran` line, ngspice also capped its internal step at 2 ps, so the 400 runs of the row would have cost about 3.5 CPU hours. A 20 ps step brings a run to about 6 s and moves flip_ns by under 1 ps at tt.

### Mismatch samples changed with the data buffers
When the 16 data buffers of write_flip were replaced by two shared ones, every sample at fs gave another flip time (sample 1 at 85 C went from 0.172 to 0.142 ns), while the nominal figures moved by under 2%. ngspice draws each kit transistor's mismatch in netlist order, and the buffers come before the bitcells, so removing devices there gives every sample new draws. Samples can be compared one by one only between decks with the same instances; across such a change, compare the nominal run and the spread of the 40 samples.

### row_decoder check had no supply trace
bench/row_decoder.tcl stopped with `Error: trace vdd missing from the rawfile`, because the deck did not save v(vdd). The script failed as it should, and v(vdd) is now saved.

### Decode and wordline slower than budgeted at ss, -40 C
CLK to the last predecoded line is 0.73 ns at ss, -40 C in bench/control.sp, and the wordline rises 1.38 ns after CLK, against the 1.0 ns of the budget. The 5 ns high phase still leaves room, because the cell flips within 0.19 ns of WWL at every corner. It stands on the open list (decode_to_wordline_budget) with the model tables' figures. A larger WEN/REN driver or a faster register output stage are the levers.

### WBLB dip taken for a driver fault
The first write_driver bench failed at tt because WBLB fell to 1.17 V in a write of 0, where it checked that WBLB stayed above 90% of VDD. The written cell holds 0 on its QB side, and when its wordline opens, its pull-down and pass gate pull WBLB down against the single 0.84 um pull-up of the driver until the cell flips. The dip is the write itself, so the bench now checks that the cell flipped and the other 15 kept their data, and no longer holds WBLB high.

### Setup through the input latches missed at tt
The first cut of the input latches, with their enables on single inverters and the hold delays at L = 0.5 um, gave 0.564 ns of address setup at tt against the 0.5 ns row (port_timing). The D latches shut 0.25 ns after CLK. Each latch enable's inv_4 now has two nand2 in front of it, which shuts the latches about 0.17 ns after CLK, and the hold delays are at L = 0.2 um. Setup fell to 0.319 ns at tt with hold at 0.070 ns.

### Address setup missed at ss on the drawn tracks
Once row_decoder drove the drawn row-driver column, whose extraction carries each predecoded track past all 17 drivers, in place of the estimated wires, address setup came out at 0.564 ns at ss against the 0.5 ns row (`signoff sim signoff/butwing.toml port_timing --corner ss`), where the estimated lines had given 0.485 ns. Each predecoded line is now driven by two inv_4 in parallel, and the same run gives 0.487 ns.

## Array, macro and their benches

### Leakage bench saved every vector
A single `save` line with 1,100 vectors drew "save: too many args" from ngspice, which then saved every vector of the two-array deck, took 4.5 GB and ran for more than nine minutes. The generator now writes save lines of 64 vectors.

### Two arrays in one deck were slow to set up
ngspice's setup time grows faster than linearly with the number of kit MOSFETs in a deck, because each instance of the kit's transistor subcircuit carries its own copy of the model bins (an operating point of one array took 100 s against 4 s for a quarter of it). The leakage bench first held two arrays, one for each stored pattern. It now holds one array and stores all ones, then all zeros after `alterparam` and `reset`, which brought the run from over nine minutes to under two.

### Kit buffers wired with their supply pins swapped
The first macro and control decks connected the kit buffers as A VPWR VNB VPB VPWR X, where the kit's order is A VGND VNB VPB VPWR X, so every input buffer had its ground pin on the supply. The decks now follow the kit's port order, which must be read from the kit's netlist for every kit cell a bench uses.

### PWL time points collided above 1 us
The macro deck wrote its source times with four significant digits, so 1000.0 ns and 1000.1 ns both became 1e-06 and ngspice warned of non-increasing PWL time points. Times are now written in nanoseconds with three decimals.

### Macro bench far over its time budget
The first macro deck asked for a 20 ps step and an operating point. ngspice spent over six minutes in the operating point of the whole macro (its matrix load took 376 s in 81 iterations, against 16 ms an iteration in the transient), and the 20 ps step capped the transient at over 50,000 points, so a tt run had not finished after 30 minutes. The deck now starts from the stored states with `uic` and caps the step at 200 ps, leaving the step near each edge to ngspice's error control. Twelve nanoseconds of the macro then took 36 s in all, against 6.7 minutes before.

### Leakage's second pattern solved with Sparse
The log of the leakage bench showed "Using KLU" for the run storing ones and "Using SPARSE 1.3" for the run storing zeros. `reset` drops the solver option along with the circuit, so the deck sets `option klu` again after it. The figures did not move (0.18032 uA at ff either way).

### Macro runs near the memory limit
A macro run holds about 3.2 GB, and one was killed for memory on a loaded machine. Saving fewer vectors does not help much: the 530 vectors of the first deck over its 9,000 time points are about 40 MB. The memory is in the kit's transistor models, because each instance of sky130_fd_pr__nfet_01v8 carries its own copy of the model bins. A plain ngspice deck of 500 such transistors with the tt models takes 404 MB, 0.77 MB each. Driving the inputs from 22 kit registers adds 528 kit transistors, so the registers that loaded Q were replaced by kit buf_1 cells, which have a similar input, and the 22 input buffers were removed. The bench now has 76 more kit transistors than before and peaks at the same 3.3 GB. The cell states for the check before the first edge come from a short first run, so the whole run keeps only CLK, WE, the 16 outputs and the supply current.

### Redrawn RBL pulled its own WBL down
With RBL moved between the VSS shield and its own WBL, both 0.26 um wide and 0.26 um apart, a read of 1 in the far column pulled WBL15 down 136 mV at tt in the control bench, against the 160 mV of write_bitlines_held, through 0.33 fF of coupling a cell. RBL and WBL now narrow to 0.14 um away from their vias, 0.5 um apart, which leaves 0.26 fF a cell and a droop of 110 mV at tt and 120 mV at ff (`signoff sim signoff/butwing.toml control`).

### Bitline capacitance read half
The first bitline capacitance deck raised RBL back to VDD from 3 ns and integrated its current up to 3.5 ns, so half the ramp's charge came back and RBL7 read 11.9 fF in place of 24.7 fF at tt. Each line now only falls, and its window closes before the next line moves.

## Timed model

### Model's replica run ended before Q at ss
The model bench's replica deck ran for 3 ns, REN rising at 1 ns. With the extracted sense leaf the replica's Q reached 50% only after that at ss, and the bench stopped with `no rise crossing of 0.81 after 1.407e-9` in the first whole run on the drawn leaves. The deck now runs for 5 ns.

### Block runs in one deck took five minutes
The first model bench put the replica column, the forced read columns and control's input registers in one deck. Its DC sweep of the forced bitline solved all three circuits at each of 181 points and took 4 minutes 20 s at tt, and the transient of 12.5 ns added 50 s. A deck loads the kit's models in under half a second, so the three circuits now run as three decks (column 7 s, replica 7 s, registers 17 s at tt).

### Sense trip read from the latch output
The column deck's spare sense had its third port, the latched Q, taken as its inverter output, so the trip search found three crossings and stopped the run. The trip is taken from the skewed inverter's own output (`xsense_a.so`).

### Bitline term without the wordline's rise
With C_RBL (VDD - V_trip) / I_read alone, the bitline took 0.089 ns at tt against 0.166 ns for the replica's own bitline from its RWL 50% to the trip, and the model's access was 11.8% short of the transistors' (0.698 ns against 0.791 ns). The read stack's gate is the wordline, which is only at 50% then and reaches 90% 0.14 ns later, while I_read is the current with the gate at VDD. A cell on the far end of the dummy RWL with its RBL held at VDD now gives the stack current as the wordline rises, and the model adds wordline_lag_ns, the time by which that current falls behind a step at RWL 50% (0.082 ns at tt). The model's bitline is then 0.171 ns and its access 1.4% short at tt (`signoff sim signoff/butwing.toml model --corner tt`).

### Input registers came up holding 1
At ff, sf and fs the register deck's first reference capture found no rising Q, because some registers came out of the operating point holding 1, and the bench stopped on a time outside the run. The clock now has a first edge that clears every register, and the bench checks each Q is low before the reference captures and that both come within 1 ns.

### $isunknown on a concatenation
Icarus 13 returned 1 for `$isunknown({WE, RE})` with both at 0, so every clean read of the first model was reported as an unknown WE or RE. The model has its own check, a reduction XOR compared with X.

## Layout

### Cell saved under its path
The first bitcell script ran `save build/layout/bitcell8t.mag`, and Magic named the cell build/layout/bitcell8t, so `signoff run signoff/bitcell8t.toml --only drawn` found no cell bitcell8t in the GDS and failed DRC, LVS and pex. The layout scripts now change into build/layout before `save` and `gds write`.

### Cross-coupled gate contacts were too close
In the first drawing the two poly contacts of the cross-coupled gates sat on their gates 0.34 um apart in height, with local interconnect no wider than the contacts, and Magic reported li.5 (local interconnect 0.08 um past a poly contact in one direction). Moving each contact 0.08 um toward the middle to make room for that overlap then brought the two contact pads within 0.21 um of each other (poly.2). The contacts now stay on their gates with the local interconnect carried 0.08 um past them along the gate, so they are 0.42 um apart in height. The gate pitch across the shared supply contact is 0.48 um, and each storage node contact is 0.34 um from the opposite gate, so that node's strap clears the other node's gate contact.

### Poly contact too near the pull-up diffusion
Magic asks 0.235 um from a poly contact to p+ diffusion (licon.9 with the psdm enclosure), not the 0.19 um of n+ diffusion, and reported the QB gate contact 0.19 um below the pull-ups. The p-diffusion moved up, which also gave the 0.18 um pull-up gates their 0.13 um overhang (poly.8).

### NPC spacing seen by KLayout only
Magic's rules passed the cell, and the kit's KLayout deck in `signoff run signoff/bitcell8t.toml --only drawn` reported npc.2 (0.265 um against 0.27 um) between the NPC of the RWL contact and that of the MRD gate contact, which Magic draws around each poly contact. The MRD gate contact moved 10 nm right.

### Magic exits 0 when its script stops
A Magic batch run whose script stops on a Tcl error still exits 0, so a make rule that only checked for its output would have kept the previous GDS. The rule removes the old layout before Magic runs and fails when none is written.

### Row driver's gate contacts too near its p-diffusion
The first wl_driver put every gate contact 0.19 um from both diffusions, and Magic asked 0.235 um on the p-side (licon.9 with the psdm enclosure), the rule the bitcell had already met. The 1.26 um NAND3 stack leaves no height to spare, so the p-tap was first run down to the bottom edge to lower the stack by 40 nm. That passed DRC, but the tap's psdm then reached 0.125 um below the cell, and LVS measured 34.117 um2, a cell 10.23 um wide and 3.335 um tall instead of 3.21 um. The p-tap went back under the VSS rail, the NAND3 p-diffusion moved up 40 nm instead, and each inverter's gate contact moved to the side of its 0.5 um p-fingers, 0.235 um clear of them.

### Dummy and replica storage nodes had no names
The first drawn core passed LVS, but its extracted netlist named the storage nodes of the dummy row and the replica column by their position (net_61_9_52_39), and the leakage bench stopped on an .ic syntax error for q_16_0. Each dummy cell connects only to DWWL, DRWL and the rails, and each replica cell only to VDD, VSS and DRBL, so any two of them can be exchanged and LVS cannot tell which schematic node a layout node is. Labels placed in the core were moved to space, because Magic attaches a label only to paint of its own cell. The core now paints a small copy of each node's metal 1 pad and labels it q_16_c, qb_16_c, q_r_16 or qb_r_16.

### write_driver written out as the kit's SRAM cell
The first write_driver layout passed Magic's DRC, but signoff's LVS found none of its port labels and an area of 40.6 um2 instead of 19.25 um2. The kit's SRAM macros, which the start-up file puts on Magic's search path, hold a cell named write_driver. `load write_driver` read that cell, whose GDS_FILE property made `gds write` copy the kit's GDS in place of our drawing. The column leaves now start through `newcell` in layout/draw.tcl, which cuts the search path to the working folder before it loads the cell.

### Poly contact between two gates at 0.48 um pitch
In read_sense the LB contact that feeds the LF and Q inverters sat on a 0.15 um poly bridge between their gates, and its 0.27 um pad left 0.03 um notches to each gate, which Magic reported as poly.2. The bridge is now as tall as the pad and runs from gate to gate.

### Column leaves stacked VSS against VDD
read_sense was first drawn with its VDD rail on its top edge, where it would meet the VSS rail on the bottom edge of write_driver in the column stack. The rail now stops 0.14 um below the edge.

### Pass-through lines left floating in the column leaves
The extractions of rbl_precharge, write_driver and read_sense tied WBL and WBLB, RBL and D off as floating nets, because those lines only passed through the leaves and were not their ports. The benches therefore missed the RBL to WBL coupling and about 2 fF of load on D, and write_bitlines_held at sf read 132.3 mV. Each pass-through line is now a port of its leaf, wired in spice/column_io.spice, and the sense output SO is a port of read_sense. `signoff sim signoff/butwing.toml control --corner sf` on the new leaves gives 146.4 mV, under the 160 mV row and near the 150 mV that scaling the missing coupling had predicted.

### Assembly's flipped row drivers one row too high
The first assembly placed every flipped row driver one row pitch above its row, which shorted VDD to VSS and gave hundreds of DRC errors. The flipped drivers are now placed from their row's lower edge. Metal pads around each predecoder tap's via then cleared the remaining via enclosure errors.

### Strap slice with a floating piece of SE
SE ends inside the replica slice, so the strap slice past it carried a piece of SE connected to nothing, which the extraction tied off as a floating net. LVS passed either way, because the slice has no devices on SE. The assembly ties that piece to VDD, and spice/periphery_row.spice and the macro say so.

## March C- controller and its benches

### Every access counted as unknown
The first run of the March C- testbench gave the right verdict for every fault but failed every case with "0 reads and 0 writes". The testbench classified each access with `$isunknown({macro_we, macro_re})`, and Icarus Verilog 13 returns 1 for a concatenation even when both bits are known (a two-line test printed 1 for `$isunknown({c, d})` with c = 1 and d = 0, and 0 for each signal alone). The testbench now tests each signal by itself, and the reset test tests one bit of a declared vector at a time.

### Controls unknown at the first clock edge
The model reported WE and RE unknown at the first rising edge, 5 ns into the testbench. Reset was declared as 0, which is no falling edge, so the controller's asynchronous reset did not act until that clock edge sampled it, and its registers were unknown until then. The testbench now declares reset high and lowers it at 1 ns.

### Benches and configurations left behind by netlist changes
Three slips came from netlists that changed under benches written against the old ones. Once the drawn leaves carried PCHB, WDEN and SE, read_access and control still probed the estimated nodes se3 and pchb3 and stopped with "no such vector". Once the row-driver column carried the predecoded tracks, control and port_timing probed the estimated wen_3, ren_3 and pa0_3 nodes, and row_decoder's write drivers lacked their new RBL port. Once the core placed bitcell8t_replica_cell, the assembly's configuration did not list it, and its LVS stopped on a missing subcircuit. Each bench now probes the drawn lines (one node each, since the extraction carries their wire), the generator writes the new ports, and the assembly lists the cell. The single-corner bench runs caught every one before CI.

## CI

### CI's closing summary failed in awk
The first clean-clone run of .ci/run pinned to two cores on the drawn core and leaves passed the tests and ended all seven configurations in SIGNOFF PASS, and then exited 2. The awk line that prints the kernel's CPU and largest process stored the system time in a variable named `system`, which is a built-in function in awk. The variable is now named `kernel`, and the line was checked on that run's /usr/bin/time file.

### A macro run killed for memory on eight cores
A clean-clone run of .ci/run on eight cores (commit 0da9e26) lost the macro run at tt to the kernel's out-of-memory killer (ngspice at 3.47 GB resident), so macro_function, macro_function_typical and average_power had no value there and butwing ended in SIGNOFF FAIL. signoff starts as many runs as it is given jobs, and eight at once put all five macro runs, of about 3.5 GB each with the drawn leaves and the 33 dummy and replica cells, beside three other runs and one model-table run outside CI. The Makefile now gives signoff at most six jobs, so that five macro runs and one more fit in 24 GB. A machine with two cores is unaffected.
