# Runs at the crossings of the specification's ranges

The benches below were run once outside CI at the crossings that the specification's ranges allow, on the schematic. The slow corner is already at -40 C, so slow and cold is the ss corner itself. Fast and hot at low supply is ff and fs at 85 C with vdd=1.62, and fast and cold at high supply is ff at -40 C with vdd=1.98, where the macro's input registers race the launch of the next input. `make crossings` runs the macro, leakage, sram6t and control benches at both ff crossings, each with `signoff sim signoff/butwing.toml BENCH --corner ff --at vdd=V --at temp=T`. The other rows were run the same way, one at a time.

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
| control | ff, 85 C, 1.62 V | CLK to WLEN 0.624 ns, WLEN margin 0.130 ns, CLK to WWL 0.932 ns, old-row glitch 0.57 mV | 0.486, 0.103, 0.720 ns and 0.79 mV at ff, 1.98 V |
| control | ff, -40 C, 1.98 V | CLK to WLEN 0.457 ns, WLEN margin 0.102 ns, CLK to WWL 0.680 ns, old-row glitch 0.55 mV | as above |

Passives against transistors do not apply yet: the macro has no kit resistor or capacitor, and its estimated wire loads are plain R and C that no corner moves.

At -40 C and 1.98 V the array's standby current falls to 4.6 nA, where the pull-up carries only 45% of it, so the leakage row is set by the hot corner alone.

## Whole macro

The macro bench drives every input from a kit dfxtp_1 register on the bench clock, so the launch of each input moves with the corner and the macro's input registers must hold against it. Launch below is the time from CLK 50% to WE 50% at the macro's pins for the first write. Every run read its 50 words with no bit error, no second change of Q in a read and no change of Q in a write or idle cycle, and none took more than 3,230 MB in ngspice. CPU time is the user time of the whole `signoff sim` on a machine shared with other runs.

| Run | Command | Bit errors | Average power | Launch | CPU time |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | `signoff sim signoff/butwing.toml macro --corner tt` | 0 | 0.335 mW | 0.246 ns | 15.7 min |
| ss, 1.62 V, -40 C (slow and cold) | `signoff sim signoff/butwing.toml macro --corner ss` | 0 | 0.257 mW | 0.451 ns | 17.6 min |
| ff, 1.98 V, 85 C | `signoff sim signoff/butwing.toml macro --corner ff` | 0 | 0.468 mW | 0.187 ns | 13.8 min |
| ff, 1.98 V, -40 C (fast and cold at high supply) | `signoff sim signoff/butwing.toml macro --corner ff --at vdd=1.98 --at temp=-40` | 0 | 0.403 mW | 0.180 ns | 37.5 min |

The run at ff, -40 C, 1.98 V is the hold race at its worst (the fastest launch against the fastest input registers), and it passed. It is also the slowest run of the macro, at 37.5 CPU minutes against the 45 minutes that the bench allows, which matters only if that crossing ever joins CI. The macro has not been run yet at ff, 85 C, 1.62 V.

## Read path under mismatch

`make read-mismatch` runs read_access with 40 fixed-seed mismatch samples at -40 C and at 85 C at every corner (`signoff sim signoff/butwing.toml read_access --corner C --samples 40 --at temp=-40,85`), which is 82 runs a corner with the two nominal ones. scripts/read_mismatch.tcl then prints each corner's worst SE margin and worst access time, and counts every sample whose Q crosses VDD/2 twice, ends at the wrong level or fails another check of the bench. It fails when any sample fails or a corner has another count of runs.

The whole set has not been run yet, because of its cost. Ten runs (`signoff sim signoff/butwing.toml read_access --corner ss --samples 2` and `--corner ff --samples 2 --at temp=-40,85`) took 19.5 CPU minutes by scripts/cpu_sum.tcl, from 70 to 247 s a run and 117 s on average, with the runs at ff, -40 C the slowest. The 410 runs would then take about 800 CPU minutes, or about 6.7 hours on two cores. The estimate is for the deck as committed at the time of these runs.

The ten runs of the estimate all passed:

| Runs | Worst SE margin | Worst access | Q errors |
|---|---|---|---|
| ss, -40 C, nominal and 2 samples; ss, 85 C, nominal | 0.405 ns (sample 1, -40 C) | 1.088 ns | 0 |
| ff, -40 C and 85 C, nominal and 2 samples each | 0.207 ns (sample 2, -40 C) | 0.518 ns | 0 |
