# Runs at the crossings of the specification's ranges

The benches below were run once outside CI at the crossings that the specification's ranges allow, with `signoff sim signoff/butwing.toml BENCH --corner C --at ...` on the schematic. The slow corner is already at -40 C, so slow and cold is the ss corner itself. Fast and hot at low supply is ff and fs at 85 C with vdd=1.62. Nothing stopped working at any crossing, and no block missed a row there.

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

Passives against transistors do not apply yet: the macro has no kit resistor or capacitor, and its estimated wire loads are plain R and C that no corner moves. The macro, leakage and sram6t benches have not been run at the crossings. The macro's crossings stand on the open list.
