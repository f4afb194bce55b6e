# Runs at the crossings of the specification's ranges

The benches below were run once outside CI at the crossings that the specification's ranges allow. The slow corner is already at -40 C, so slow and cold is the ss corner itself. Fast and hot at low supply is ff (and fs) at 85 C with vdd=1.62, and fast and cold at high supply is ff at -40 C with vdd=1.98, where the macro's input registers race the launch of the next input. `make crossings` runs the macro, leakage, sram6t and control benches at both ff crossings, each with `signoff sim signoff/butwing.toml BENCH --corner ff --at vdd=V --at temp=T`. The other rows were run the same way, one at a time. Nothing stopped working at any crossing, and no block missed a row there.

Three sets of runs are recorded. The first table was made on the design before the input latches and the new read path, the tree of commit 59baa9c: the drawn core with its dummy row and replica column, the drawn row driver and column leaves, all extracted, and control and the predecoders schematic with their estimated wire loads. The second table was made on the extracted bitcell with the schematic leaves and the replica in SPICE, and the third before that, on the schematic bitcell. Of those, leakage and sram6t do not depend on control or the wires (the leakage bench holds the periphery static in standby, and sram6t is one bitcell6t), and the block benches of the earlier cut are kept for the record.

## On the drawn core and leaves

Each run is `signoff sim signoff/butwing.toml BENCH --corner ff --at vdd=V --at temp=T -j 1`, the eight of them side by side on six cores.

| Bench | Crossing | Figure | Corner figure for comparison (CI run of 59baa9c) |
|---|---|---|---|
| control | ff, 85 C, 1.62 V | precharge after RWL 0.152 ns, write window after WE 0.173 ns, WLEN after WE 0.161 ns, address to WLEN 0.158 ns, release after WWL 0.244 ns, SE margin 0.433 ns, WBL droop 93.5 mV, 0 errors | ff, 1.98 V, 85 C: 0.104, 0.148, 0.137, 0.134, 0.178, 0.344 ns and 119.9 mV |
| control | ff, -40 C, 1.98 V | 0.120, 0.146, 0.138, 0.135, 0.197, 0.339 ns and 143.9 mV, 0 errors | as above |
| leakage | ff, 85 C, 1.62 V | 0.148 uA storing ones (0.142 uA zeros), pull-up share 90.0%, periphery 2.13 uA | 0.202 uA at ff, 1.98 V |
| leakage | ff, -40 C, 1.98 V | 0.0051 uA, pull-up share 46.0%, periphery 0.0065 uA | as above |
| sram6t | ff, 85 C, 1.62 V | read SNM 237.5 mV, halving current 26.9 uA at the n-source | 209.7 mV and 47.8 uA at ff, 1.98 V |
| sram6t | ff, -40 C, 1.98 V | read SNM 253.7 mV, halving current 33.9 uA at the n-source | as above |
| macro | ff, 85 C, 1.62 V | 0 errors in 50 reads, 0.400 mW | tt: 0 errors, 0.462 mW |
| macro | ff, -40 C, 1.98 V | 0 errors in 50 reads, 0.554 mW, 29 minutes of wall time on a core of its own | ff, 85 C: 0 errors, 0.634 mW |

The WBL droop at ff, -40 C, 1.98 V is the largest seen anywhere, 143.9 mV against the 160 mV of write_bitlines_held. The cold, fast read stack discharges RBL fastest there, and RBL couples into its own column's WBL (doc/failures.md). It holds, with less room than at any corner, so a review of the write driver's hold device is the place to start if the coupling ever grows.

## Earlier runs, on the extracted bitcell with schematic leaves

| Bench | Crossing | Figure | Corner figure for comparison |
|---|---|---|---|
| macro | ff, 85 C, 1.62 V | 0 errors in 50 reads, 0.351 mW, input launch 0.290 ns | tt: 0 errors, 0.404 mW, launch 0.287 ns |
| macro | ff, -40 C, 1.98 V | 0 errors, 0.493 mW (`signoff sim signoff/butwing.toml macro --corner ff --at vdd=1.98 --at temp=-40 -j 1`, 42.0 CPU minutes, 3.29 GB, on commit 12de161's design with extracted bitcells) | the earlier run below passed here too; an earlier rerun stopped at the bench's 45-minute limit with the machine running 9 simulations on 8 cores |
| control | ff, 85 C, 1.62 V | precharge after RWL 0.142 ns, write window after WE 0.173 ns, WLEN after WE 0.161 ns, release after WWL 0.240 ns, SE margin 0.288 ns, WBL droop 57.1 mV, 0 errors | ff, 1.98 V, 85 C: 0.095, 0.148, 0.137, 0.172, 0.228 ns and 74.1 mV |
| control | ff, -40 C, 1.98 V | 0.112, 0.146, 0.138, 0.192, 0.218 ns and 87.1 mV, 0 errors | as above |

The macro runs drive every input from a kit dfxtp_1 register on the bench clock, so the launch of each input moves with the corner and the macro's input registers must hold against it. Launch is the time from CLK 50% to WE 50% at the macro's pins for the first write. Each Q pin is loaded by a kit buf_1, not by a register, because 16 more registers would take the run past 3.5 GB.

## Earliest runs, on the schematic bitcell

| Bench | Crossing | Figure | Corner figure for comparison |
|---|---|---|---|
| hold_snm | ff, 85 C, 1.62 V | 513.4 mV, mean - 3 sigma | the row is at 1.62 V at every corner, so it equals the ff corner |
| breakdown | ff, 85 C, 1.62 V | 119.6 uA at the n-source (spot-free SNM 621.2 mV) | 259.5 uA at ff, 1.98 V |
| breakdown | fs, 85 C, 1.62 V | 54.8 uA | the fs corner itself |
| read_access | ff, 1.62 V, at -40 C and 85 C | 0.711 ns and 0.691 ns | 0.494 ns and 0.516 ns at ff, 1.98 V |
| read_access | fs, 1.62 V, at -40 C and 85 C | 0.904 ns and 0.906 ns | the fs corner itself |
| write_flip | ff, 85 C, 1.62 V, nominal | 0.096 ns | 0.084 ns at ff, 1.98 V, worst of 40 samples |
| write_flip | fs, 85 C, 1.62 V, nominal | 0.145 ns | the fs corner itself |
| row_decoder | ff, 85 C, 1.62 V | 0 decoder errors | 0 |
| leakage | ff, 85 C, 1.62 V | 0.132 uA storing ones (0.126 uA zeros), pull-up share 89.4%, periphery 2.88 uA | 0.180 uA, 89.8%, 5.80 uA at ff, 1.98 V |
| leakage | ff, -40 C, 1.98 V | 0.0046 uA, pull-up share 45.1%, periphery 0.0087 uA | as above |
| sram6t | ff, 85 C, 1.62 V | read SNM 237.5 mV, halving current 26.9 uA at the n-source | 209.7 mV and 47.8 uA at ff, 1.98 V |
| sram6t | ff, -40 C, 1.98 V | read SNM 253.7 mV, halving current 33.9 uA at the n-source | as above |
| macro | tt, ss, ff and ff at -40 C, 1.98 V | 0 errors at each, 0.335, 0.257, 0.468 and 0.403 mW | |

At -40 C and 1.98 V the array's standby current falls to 4.6 nA, where the pull-up carries only 45% of it, so the leakage row is set by the hot corner alone. The earlier macro runs already had the registered input launch, but neither the drawn cell nor the control changes. The earlier run at ff, -40 C, 1.98 V took 37.5 CPU minutes and the rerun on the current design 42.0, against the bench's 45-minute limit, which matters only if that crossing ever joins CI.

Passives against transistors do not apply: the macro has no kit resistor or capacitor, and its estimated wire loads are plain R and C that no corner moves.

## Read path under mismatch

`make read-mismatch` runs read_access with 40 fixed-seed mismatch samples at every corner (`signoff sim signoff/butwing.toml read_access --corner C --samples 40 --at temp=85`), 41 runs a corner with the nominal one, all five corners at once. Both temperature ends would cost about 500 CPU minutes, so each corner runs at 85 C. ss and sf have their smaller nominal SE margin there, and at tt, ff and fs the two ends' nominal margins lie within 3% of each other (the CI run of 59baa9c). scripts/read_mismatch.tcl prints each corner's worst SE margin and worst access time, and counts every sample whose Q crosses VDD/2 twice, ends at the wrong level or fails another check of the bench. It fails when any sample fails or a corner has another count of runs.

On the new read path (the tree of commit 491e8d1: RDONE from the replica slice's sense output, the tapered sense_enable and the drawn periphery row, run with `taskset -c 2-7 make read-mismatch`, five corners at once on six cores) all 205 runs passed, with no Q error and no failed check:

| Corner, 85 C | Runs | Worst SE margin | Worst access |
|---|---|---|---|
| tt | 41 | 0.181 ns (sample 2) | 0.860 ns |
| ss | 41 | 0.251 ns (sample 2) | 1.289 ns |
| ff | 41 | 0.139 ns (sample 2) | 0.627 ns |
| sf | 41 | 0.216 ns (sample 2) | 1.020 ns |
| fs | 41 | 0.213 ns (sample 2) | 1.086 ns |

The margin is now set by the known delay from the replica's sense output to SE (the slice's inverter, the RDONE wire, sense_enable's inverter, NAND and driver). The nominal run at ff, 85 C prints 0.161 ns, and the worst of its 40 samples 0.139 ns. The previous path's table follows.

On the drawn core and leaves before that (the tree of commit 0c66b37, the five corners' runs made with `-j 2` each and then `tclsh scripts/read_mismatch.tcl build/read_mismatch 41 tt ss ff sf fs`) all 205 runs passed, with no Q error and no failed check:

| Corner, 85 C | Runs | Worst SE margin | Worst access |
|---|---|---|---|
| tt | 41 | 0.395 ns (sample 29) | 1.182 ns |
| ss | 41 | 0.557 ns (sample 29) | 1.807 ns |
| ff | 41 | 0.321 ns (sample 29) | 0.863 ns |
| sf | 41 | 0.477 ns (sample 29) | 1.401 ns |
| fs | 41 | 0.461 ns (sample 29) | 1.520 ns |

The first run of the target on this design, with the spare sense's trip ramp from 38% to 64% of VDD, failed samples 29 and 38 at fs on that measurement alone (doc/failures.md); its other 203 runs gave the same margins.

On the earlier design (the leaves and the replica column on their schematics) the same target had passed all 205 runs with a worst SE margin of 0.209 ns at ff, and a partial set at -40 C had passed down to 0.204 ns at ff. The thinnest margin on the drawn design, 0.321 ns at ff, is more than three times the 0.1 ns of the sense_before_se rows.
