# Timed model

model/butwing.sv is a behavioural SystemVerilog model of the macro for logic simulation in Icarus Verilog (`iverilog -g2012`). It has the macro's ports and does what the macro does, one access per clock, with every delay computed from a corner table of real numbers. The March C- controller's testbench runs against it, and the model bench holds its read access to the extracted transistors at every corner.

## Ports and operation

| Port | Direction | Function |
|---|---|---|
| CLK | in | A, D, WE and RE are registered on its rising edge |
| WE | in | write enable, has priority over RE |
| RE | in | read enable |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |

A write (WE = 1, whatever RE is) stores D in word A `write_ns` after the write wordline rises, and Q holds. A read (WE = 0, RE = 1) moves Q once, to the addressed word, at CLK + `clk_to_wordline_ns` + access. Each bit moves at its own latch delay, so falling bits move `latch_zero_ns - latch_one_ns` after rising ones (33 ps at tt). Q holds through idle cycles. The memory and Q start at X, as the cells and the latches do at power-up.

The model must be given its table, as in

    iverilog -g2012 -o sim.vvp model/butwing.sv my_tb.sv
    vvp -n sim.vvp +butwing_table=model/tables/tt.txt

A missing table, a missing or unknown parameter, or a line that is not `name value` stops the simulation with `$fatal`. Lines that start with `#` are comments.

Testbenches can reach these from outside:

| Name | Kind | Meaning |
|---|---|---|
| mem | `logic [15:0] mem [0:15]` | the stored words |
| write_done | event | raised after each write has updated mem |
| last_write_addr | `logic [3:0]` | the address of that write |
| rwl_rise, rwl_time | event, realtime | the read wordline's 50% point at the far-end cell |
| wwl_rise, wwl_time | event, realtime | the same for the write wordline |
| access_ns, access_one_ns, access_zero_ns | real | RWL 50% to Q 50%, worse and each polarity |
| write_ns, clk_to_q_ns | real | flip after WWL 50%, and CLK to Q |

A fault can be planted by changing mem on write_done, for example `always @(dut.write_done) if (dut.last_write_addr == 5) dut.mem[5][3] = 1'b0;` for a stuck-at-0 bit. The model has no fault switch of its own.

## Read access

The read access, from RWL 50% to Q 50%, follows the read path:

    access = wordline_lag_ns + rbl_cap_f * (vdd_v - trip_v) / read_current_a + sense_ns + enable_ns + latch_ns

The bitline falls from VDD to the sense trip at the read current. The read stack's gate is the wordline, which is still rising at its 50% point, so the fall starts later than a step would start it, by the wordline lag. The replica column's sense output follows the trip (sense_ns), sense_enable raises SE across the 16 columns (enable_ns), and the output latch and buffer pass the bit to the Q pin (latch_one_ns rising, latch_zero_ns falling). The SE term starts at the replica's own sense output, so the bitline is counted once. CLK to Q adds clk_to_wordline_ns.

## Corner table

The model bench (`tclsh scripts/model_bench.tcl`, bench `model` in signoff/butwing.toml) writes one table a corner from short block runs, each simulated through signoff's header and netlist, on the extracted bitcell, its variants and the drawn row driver and column leaves, with control and the predecoders schematic:

| Parameter | Unit | Block run that gives it |
|---|---|---|
| vdd_v | V | the corner's supply |
| clk_to_wordline_ns | ns | CLK 50% to the far-end RWL 50% in read_access's circuit (control, decoder, critical row and column) |
| wordline_lag_ns | ns | replica column on its wl_driver, with one more cell on the far end of the dummy RWL and its RBL held at VDD, the time by which that cell's stack current falls behind a step at RWL 50% |
| rbl_cap_f | F | a read column of 16 extracted cells with precharge and sense, its RBL forced from VDD down in 200 ps, the charge less what the DC current carries, from VDD down to the trip |
| read_current_a | A | the same column with its far-end cell selected and RBL swept in DC, the harmonic mean of the net current (stack, leakage and keeper) over the swing |
| trip_v | V | the same sweep, where the sense's skewed inverter output crosses its input |
| sense_ns | ns | replica column: its dummy RBL at trip_v to RDONE at 50%, through the replica slice's sense and the inverter on its sense output |
| enable_ns | ns | the same run: RDONE 50% to SE 50% at the far column, through the RDONE wire and sense_enable, with 16 latches and 4 strap slices on SE |
| latch_one_ns, latch_zero_ns | ns | the same run: SE 50% to a Q pin at 50% through the pin wire and a kit register, rising and falling |
| write_ns | ns | write_flip's circuit, nominal, the far-end cell's slower flip after WWL 50% |
| setup_ns, hold_ns | ns | control's input latches with their clock buffer and wires in one transient, each at its own data offset in 20 ps steps, the least offset at which every latch output lies within 10% of its rail from WLEN at 10% of VDD to the CLK fall |

The clock-to-wordline delay comes from read_access's circuit because a block run of control and the decoder with their loads costs as much as that circuit. It does not enter the RWL-to-Q figure that is compared. The write figure is the write_flip circuit's own nominal flip, so the model's write time equals the transistors' by construction, and the bench shows only that the model applies it. The setup and hold sweep uses one transient, so its figures are not the worst over the input classes. At tt it gave 0.195 ns and 0.027 ns, where the port_timing bench, which searches each class and takes the predecoded lines at the far row driver, gave 0.319 ns and 0.070 ns (`signoff sim signoff/butwing.toml port_timing --corner tt`).

`make model-tables` runs the bench at every corner in turn, with the transistors reading both polarities, and copies the tables to model/tables/CORNER.txt. Each table begins with a line that says it is generated and from what.

The committed tables, from the model bench with both polarities at each corner on the tree of commit dc6975c (the commands of `make model-tables`, the five corners run at once), hold these figures:

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| vdd_v | 1.8 V | 1.62 V | 1.98 V | 1.62 V | 1.62 V |
| clk_to_wordline_ns | 0.396 ns | 0.583 ns | 0.308 ns | 0.533 ns | 0.477 ns |
| wordline_lag_ns | 0.089 ns | 0.162 ns | 0.057 ns | 0.150 ns | 0.100 ns |
| rbl_cap_f | 26.19 fF | 26.92 fF | 25.89 fF | 24.74 fF | 27.91 fF |
| read_current_a | 221.2 uA | 162.2 uA | 290.8 uA | 218.7 uA | 133.5 uA |
| trip_v | 0.893 V | 0.783 V | 0.987 V | 0.676 V | 0.943 V |
| sense_ns | 0.216 ns | 0.339 ns | 0.156 ns | 0.270 ns | 0.292 ns |
| enable_ns | 0.124 ns | 0.180 ns | 0.097 ns | 0.165 ns | 0.144 ns |
| latch_one_ns | 0.154 ns | 0.241 ns | 0.114 ns | 0.190 ns | 0.201 ns |
| latch_zero_ns | 0.258 ns | 0.429 ns | 0.183 ns | 0.353 ns | 0.324 ns |
| write_ns | 0.142 ns | 0.242 ns | 0.095 ns | 0.163 ns | 0.208 ns |
| setup_ns | 0.195 ns | 0.309 ns | 0.125 ns | 0.255 ns | 0.224 ns |
| hold_ns | 0.027 ns | 0.006 ns | 0.027 ns | 0.024 ns | 0.012 ns |

## X and timing violations

An input that changes inside the window from setup_ns before a clock edge to hold_ns after it leaves the register bits that moved unknown. An X or Z on WE, RE or CLK at an edge does the same for that register, and a move of CLK from 0 into X, or from X to 1, may or may not be an edge, so every register is X where its input differs from what it held. After any of these Q goes X at the time it would have moved. A write that may or may not reach a word (WE or an address bit unknown, or CLK falling before the cell has flipped) keeps that word's bits where D agrees with them and makes the others X, in every word that the address can reach. X bits of D are written as X. For example, a write of 0xcccc with A = 110x leaves word 12 at 0xcccc and sets word 13 from 0xdddd to 110x in every nibble.

## Agreement with the transistors

The model bench compares the model's read access in Icarus (model/access_tb.sv, timed from the rwl_rise event to the change of Q[15]) with the same figure in read_access's circuit at that corner, the far-end cell with control, the decoder and the critical row and column, from CLK's rise until it falls. It prints access_error_pct = 100 |model - transistors| / transistors for the worse polarity. In CI the transistors read only the polarity that the model finds slower, which is the read of a 0 at every corner. `make model-tables` reads both and confirms that the transistors' worse polarity is the same.

The figures below come from the same runs (`signoff sim signoff/butwing.toml model --corner C -j 1` with both polarities) at each corner's own temperature. The model's figures are from Icarus, with a table from block runs on the extracted bitcell and its variants and the extracted row drivers and periphery row, with control, its input latches and the predecoders schematic. The transistors' figures are from read_access's circuit and write_flip's circuit on the same netlists. The CI run of 9db9b38 gave the same read-of-a-0 figures.

| Corner | access_error_pct | Access, model | Access, transistors | Write, model | Write, transistors | CLK to Q, model | CLK to Q, transistors |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 3.90% | 0.794 ns | 0.826 ns | 0.142 ns | 0.142 ns | 1.189 ns | 1.222 ns |
| ss, 1.62 V, -40 C | 3.14% | 1.249 ns | 1.289 ns | 0.242 ns | 0.242 ns | 1.832 ns | 1.872 ns |
| ff, 1.98 V, 85 C | 4.54% | 0.581 ns | 0.609 ns | 0.095 ns | 0.095 ns | 0.890 ns | 0.917 ns |
| sf, 1.62 V, -40 C | 3.25% | 1.045 ns | 1.080 ns | 0.163 ns | 0.163 ns | 1.579 ns | 1.614 ns |
| fs, 1.62 V, 85 C | 3.81% | 1.002 ns | 1.042 ns | 0.208 ns | 0.208 ns | 1.478 ns | 1.518 ns |

The read of a 1, from the same runs:

| Corner | Read of a 1, model | Read of a 1, transistors | Error |
|---|---|---|---|
| tt | 0.690 ns | 0.725 ns | 4.9% |
| ss | 1.062 ns | 1.106 ns | 4.0% |
| ff | 0.512 ns | 0.541 ns | 5.4% |
| sf | 0.882 ns | 0.918 ns | 3.9% |
| fs | 0.879 ns | 0.922 ns | 4.7% |

The read of a 0 is the slower one in the model and in the transistors at every corner, so the figure in CI is the same as with both polarities. The limit is 15% at every corner. The bitline term is where the model and the transistors part most. The equation gives 0.196 ns at tt where the replica's own bitline, from its RWL 50% to the trip, takes 0.204 ns, and 0.257 ns against 0.252 ns at sf. Most of each corner's run is the transistor read, and at sf most of that is its operating point, which ngspice reaches only by gmin stepping.

## Replica tracking

The model takes the real column's bitline for the replica's, because SE is timed by the replica. The bench prints both, the equation's bitline term (model_bitline_ns) and the replica's own, from its RWL 50% to its RBL at the trip (replica_bitline_ns), and their difference as replica_tracking_pct, which the row replica_tracks_bitline holds to at most 15% at every corner. On the drawn core it is 1.7% (ss) to 6.4% (fs) in the runs above, where the replica's RBL is the drawn replica column, 16 cells storing 1 with their gates off and the replica cell at its far end.

Two planted circuit faults aim at this row. tests/faults/replica_two_cells.patch puts a second replica cell on the replica RBL, and tests/faults/replica_unloaded.patch takes the replica column's cells off it (their read drains on VDD). On patched copies at sf (`signoff sim signoff/butwing.toml model --corner sf`) replica_tracks_bitline reads 35.3% and 59.9%, against at most 15%, while the access error stays at 3.8% and 9.9%.

## Tests

tests/model.test holds the bench's measurements to known answers: crossings of a ramp each way, the trip of a clipped linear inverter (0.9 V), the harmonic mean of a current proportional to voltage (100 uA / ln 3, where a plain mean would give 100 uA), a 20 fF ramp with a keeper current to subtract, the wordline lag of a late step and of a ramp (half its length), the setup bound in both orders and with a stray pass, the .ic levels of a read of either polarity, and the table text. A current or charge of the wrong sign, a garbled or unknown .ic value, a missing figure and a transistor figure of zero each fail with their own message. tests/model_sv.test compiles the model in Icarus, checks the equation on round figures (tests/cases/model_table_good.txt gives 0.620 ns and 0.600 ns), runs tests/cases/model_rules_tb.sv for the rules above, and checks that a missing table, a missing or unknown parameter and a line with a unit after its value each stop the model with their own message.
