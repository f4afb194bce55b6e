# Butwing

Butwing is a 16-word by 16-bit SRAM macro for the register file of a small processor core, built on SKY130 from nfet_01v8 and pfet_01v8 alone. Every bitcell is an 8T cell with its own read port, a two-transistor stack on a read wordline and a single-ended read bitline, so a read never touches the storage nodes. A leaky cell, such as one with a gate-oxide breakdown spot of a few microamps, then only has to beat its hold margin and not its read margin, and it keeps its data while its row is read. One row holds one whole word, so every write is a full-row write and no cell is ever half selected. The macro runs from 1.62 to 1.98 V and from -40 to 85 C with no trim.

One access is made per clock. Inputs are captured by latches that close on the rising edge of CLK, the selected row's wordline is on while CLK is high, and while CLK is low every wordline is off, the read bitlines are precharged and the write bitlines are held high. The low phase is also the standby state. In a read, the output latch opens once, when a replica column shows that the read bitlines have had time to fall, so Q changes exactly once per read and holds through write and idle cycles. WE has priority, so WE = RE = 1 is a write.

## Block diagram

```
            CLK WE RE A[3:0]            D[15:0]
                 |                        |
        +--------v------------------------v---------+
        | control: input latches, WLEN two gates    |
        | after CLK, PCHB, WDEN, sense_enable -> SE  |
        +---+---------------+----------+--------+---+
            | AR, WLEN,     | PCHB     | WDEN   | SE        ^ RDONE
            | WER, RER      |          | DR     |           |
   +--------v-------+  +----v----------v--------v-----------+-----+
   | row_decoder:   |  | periphery_row: 16 x column_io        |
   | 2 predecoders, |  |   rbl_precharge, write_driver,        |
   | row_drivers    |  |   read_sense (latch open while SE)    |
   | (16 wl_driver  |  | strap slices, replica slice (DRBL     |
   | + dummy row's) |  |   precharge and sense -> RDONE)       |
   +---+--------+---+  +-----------------+------------------------+
       | WWL,   | RWL,                   | WBL WBLB RBL per column, DRBL
       | DWWL   | DRWL                   |
   +---v--------v------------------------v--+
   | array16x16 core: 16 x 16 bitcell8t,     |
   | dummy row, replica column, straps       |
   +-----------------------------------------+
```

| Block | Kind | File |
|---|---|---|
| bitcell8t, bitcell6t | leaf (xschem) | xschem/bitcell8t.sch, xschem/bitcell6t.sch |
| bitcell8t_dummy, bitcell8t_replica, bitcell8t_replica_cell | leaf (xschem), the dummy-row, replica-column and replica-cell variants of bitcell8t | xschem/ |
| wl_driver, rbl_precharge, read_sense, write_driver, strap_slice, replica_slice | leaf (xschem), drawn | xschem/ |
| sense_enable, latch, inv, inv_4, nand2, nand3, nor2, hold_delay | leaf (xschem), used by control and row_decoder | xschem/ |
| row_decoder (predecoders and enables around row_drivers), row_drivers, control, replica (the RDONE wire and sense_enable), column_io, periphery_row, butwing | SPICE | spice/ |
| array16x16, the core, and its stored-state files | SPICE written by scripts/array16x16.tcl | spice/array16x16.spice, spice/states/ |
| assembly16x16: the core with row_drivers and periphery_row | SPICE for its LVS | spice/assembly16x16.spice |
| bitcell8t, its three variants and the array16x16 core | Magic Tcl, built into build/layout/ | layout/bitcell8t.tcl (with the variants' scripts), layout/array16x16.tcl |
| wl_driver, rbl_precharge, write_driver, read_sense, strap_slice, replica_slice | Magic Tcl, built into build/layout/ | layout/ |
| assembly16x16 | Magic Tcl, placing the drawn row drivers with their predecoder vias and the periphery row against the core | layout/assembly16x16.tcl |

The replica that times SE, the precharge return, the write release and the opening of the input latches is drawn in the core. Its dummy row lies past row 15 on the real bitlines without touching them, and it is driven by a row driver at the far end of the driver column, so its wordlines rise and fall with the real ones. Its replica column lies past column 15, 16 cells storing 1 on a read bitline of their own (DRBL) with their gates off, and the replica cell where the two meet discharges DRBL in every read. That cell's read stack has its data gate tied to VDD, so DRBL falls in the first read after power-up as in every other. DRBL reaches the replica slice under the replica column, which holds the same precharge and sense as a real column, and RDONE is taken from that sense output through one inverter. sense_enable then raises SE from CLK and RDONE through a tapered driver. Note that the replica column holds 16 cells and the replica cell, one drain more than a real column's 16, and the dummy row 16 cells and the replica cell, one gate more than a real row's 16, so the replica errs on the late side.

A, WE, RE and D are captured in latches that open once the dummy row's WWL and RWL have fallen below 10% of VDD at their far end and close at the CLK rise. The predecoded lines and the enables are therefore settled at the edge, and WLEN follows CLK by two gates, which puts the far wordline 0.63 ns after CLK at ss. A latch that opened at the CLK fall instead would let the next row's predecoded lines rise while the last write's WEN and WDEN are still on.

Generated files say so in their first lines, and the scripts that write them are in scripts/ beside the Makefile that checks them.

bitcell6t has the same pull-up, pull-down and pass-gate devices as bitcell8t without the read stack. It is not part of the macro and serves only the read-disturb comparison, and its cell ratio is 1, because its pull-down and pass gate are both 0.42/0.15. A 6T cell built for reading would be sized with a ratio near 2, so the comparison shows what the same devices do with and without a decoupled read port, not the best 6T cell.

The macro has no feedback amplifier and no self-biased block (the bitcell, the sense latch and the input latches are bistables, and the rest is logic), so no stability or start-up row applies to it.

## Results

The figures below come from `signoff run` in .ci/run on a clean clone of commit 9db9b38 (`make test`) with an empty HOME, pinned to two cores, read from its run folders, unless a row or paragraph says otherwise. That run passed the test suite and ended all eight configurations in SIGNOFF PASS, with every row met at every corner and every planted fault caught. The per-corner figures of the control, port_timing and row_decoder benches come from `signoff sim signoff/butwing.toml BENCH --corner C` on the same tree, and the CI run's worst figure of every one of their rows equals them. Every drawn leaf has its layout key in signoff/butwing.toml, so every bench there simulates what Magic extracts from the layouts (capacitance only): bitcell8t and its three variants, wl_driver, rbl_precharge, write_driver, read_sense, strap_slice and replica_slice. The macro's SPICE level places the same row-driver column (spice/row_drivers.spice) and periphery row (spice/periphery_row.spice) that the assembly's LVS matches, so the predecoded lines, WEN, REN, PCHB, WDEN and SE carry the drawn leaves' wire and no estimate. Control, the input latches, the predecoders and sense_enable are still schematic, with estimated wire loads on CLK, D and Q and on RDONE back to control. The column "Netlist" says what each figure stands on:
- extracted cell: one extracted bitcell8t in its bench;
- extracted core and leaves, SPICE control: the critical row and column of extracted cells with the extracted dummy row and replica column and each real cell's rail resistance (bench/critical_array.spice, the other rows and columns lumped), the extracted row drivers and periphery row, and control and predecoders from their schematics;
- extracted cells and leaves in SPICE levels: spice/array16x16.spice with its 289 extracted cells, the extracted row drivers and periphery row, and control and predecoders from their schematics;
- extracted core: the whole core extracted flat, in signoff/array16x16.toml;
- extracted assembly: the core, row drivers and periphery row extracted flat, in signoff/assembly16x16.toml;
- extracted leaf: the leaf in its own configuration, with 16 extracted cells on its line;
- model: model/butwing.sv in Icarus, with the table that the same run's block simulations wrote;
- logic: rtl/march_c.sv in Icarus or through the OpenROAD flow.

signoff's own table labels the rows of signoff/butwing.toml "met on the schematic", because that configuration is of kind models and keeps control schematic; each run's cells.spice shows which leaves are the extracted ones.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| Hold SNM at 1.62 V, mean - 3 sigma of 40 mismatch samples | at least 250 mV | 454.3 mV | sf, -40 C | extracted cell |
| Halving spot current at VDD, worst location | at least 10 uA (stretch 25 uA) | 39.1 uA | ss, -40 C, n-source | extracted cell |
| 6T read-selected halving current (printed, no limit) | | 2.6 uA | sf, n-source | bitcell6t schematic |
| Read access, RWL 50% to Q 50%, 16 cells on RBL | at most 3.0 ns | 1.289 ns | ss, -40 C | extracted core and leaves, SPICE control |
| Write flip after WWL 50%, 40 mismatch samples, write drivers enabled before the wordline (in the macro WDEN rises with it, so the flip comes later) | at most 1.5 ns | 0.282 ns | ss, -40 C | extracted cells and leaves, SPICE bench |
| Whole macro at 100 MHz, bit errors, tt | 0 | 0 of 50 reads | tt | extracted cells and leaves in SPICE levels |
| Whole macro at 100 MHz, bit errors, every corner | 0 | 0 at all five corners | | extracted cells and leaves in SPICE levels |
| Array standby leakage at ff, 1.98 V, 85 C, 289 cells with the dummy row and replica column | at most 2.5 uA | 0.202 uA | ff | extracted cells and leaves in SPICE levels |
| Array standby leakage, whole extracted core (signoff/array16x16.toml), the same 289 cells | at most 2.5 uA | 0.202 uA | ff | extracted core |
| Hold SNM of the extracted cell alone (signoff/bitcell8t.toml) | at least 250 mV | 454.3 mV | sf, -40 C | extracted cell |
| Average supply power at 100 MHz | at most 0.6 mW | 0.461 mW | tt | extracted cells and leaves in SPICE levels |
| Hold SNM at 1.4 V, mean - 3 sigma (stretch) | at least 200 mV | 504.3 mV | tt | extracted cell |
| Model read access against the transistors, RWL 50% to Q 50% | within 15% | 4.54% | ff | model against extracted core and leaves, SPICE control |
| March C- testbench against the model, wrong verdicts | 0 | 0 | tt table | logic, model |
| March C- reset test, unknown output bits | 0 | 0 | | logic |
| March C- flow, routing violations | 0 | 0 | | logic, sky130_fd_sc_hd |
| March C- flow, worst setup slack, slow and fast with 5% derate | at least 0 | 3.292 ns | slow | logic, sky130_fd_sc_hd |
| March C- flow, worst hold slack, slow and fast with 5% derate | at least 0 | 0.232 ns | fast | logic, sky130_fd_sc_hd |

The flow's constraints take the macro's setup and hold rows (0.5 ns and 0.1 ns), which bound the worst figures of every corner, and 2.8 ns for Q, a bound above the macro's worst CLK-to-Q (1.872 ns at ss, -40 C).

The project's own rows hold the design's timing rules and its own checks, every one met at every corner in the same run:

| Row | Bench | Limit | Worst figure |
|---|---|---|---|
| precharge_after_rwl: far-end RWL below 10% to PCHB below 90% | control | at least 0.05 ns | 0.087 ns (ff) |
| write_window_after_we: latched WE settled to the write window | control | at least 0.05 ns | 1.986 ns (ss) |
| wlen_after_we: latched WE settled to WLEN | control | at least 0.05 ns | 1.878 ns (ss) |
| wlen_after_address: latched address settled to WLEN | control | at least 0.05 ns | 1.873 ns (ss) |
| latch_open_after_wordlines: far dummy WWL or RWL below 10% to the input latches' enable | control | at least 0.05 ns | 0.159 ns (ff) |
| enables_after_predecode: predecoded lines settled to WEN or REN at 10% | control | at least 0.05 ns | 1.782 ns (ss) |
| wordline_after_clock: CLK to the far wordline, the decode budget | control | at most 1.0 ns | 0.630 ns (ss) |
| write_release_after_wwl: far-end WWL below 10% to WDEN release | control | at least 0.05 ns | 0.184 ns (ff) |
| sense_before_se: sense output settled to SE | control | at least 0.1 ns | 0.161 ns (ff) |
| read_sense_before_se: the same in read_access, both temperatures | read_access | at least 0.1 ns | 0.158 ns (ff, -40 C) |
| se_edge: SE 10 to 90% at the far column, both temperatures | read_access | at most 0.2 ns | 0.100 ns (sf, -40 C) |
| write_bitlines_held: lowest WBL or WBLB in read and idle cycles | control | at most 160 mV below VDD | 136.4 mV (sf) |
| control_function, decoder_function: errors | control, row_decoder | 0 | 0 |
| setup_time at the pins | port_timing | at most 0.5 ns | 0.487 ns (ss) |
| hold_time at the pins | port_timing | at most 0.1 ns | 0.083 ns (sf) |
| clock_to_q, both temperatures | read_access | at most 4.5 ns | 1.872 ns (ss, -40 C) |
| keeper_holds_rbl: RBL droop with CLK high for 200 ns in a read of a 0 | keeper | at most 100 mV | 0.020 mV (sf, 85 C) |
| keeper_settled: RBL drift over the last 100 ns | keeper | within 1 mV/us | 0 |
| replica_tracks_bitline: replica's bitline time against the model's | model | at most 15% | 6.4% (fs) |
| hold_snm_both_ends: hold SNM at -40 C and 85 C at every corner | hold_snm | at least 250 mV | 454.3 mV (sf, -40 C) |
| halving_current_both_ends: halving current at -40 C and 85 C at every corner | breakdown | at least 10 uA | 39.1 uA (ss, -40 C) |
| rbl_tiled_mismatch, wbl_tiled_mismatch: the core's RBL7 and WBL7 against 16 tiled cells (signoff/array16x16.toml) | bitline_cap | at most 5% | 2.40% and 2.57% (sf) |
| rwl_rise_extracted: REN 50% to the far-end RWL at 90% into 16 cells (signoff/wl_driver.toml) | wl_driver | at most 0.5 ns | 0.463 ns (sf) |
| precharge of a 16-cell RBL, PCHB 50% to RBL 90% (signoff/rbl_precharge.toml) | rbl_precharge | at most 1.0 ns | 0.656 ns (ss) |
| WDEN 50% to WBL 10% into 16 cells (signoff/write_driver.toml) | write_driver | at most 0.5 ns | 0.369 ns (ss) |
| RBL through the sense's trip to Q 50% (signoff/read_sense.toml) | read_sense | at most 0.6 ns | 0.404 ns (ss) |
| read_to_sense_output: a read of row 15 on the extracted assembly, RWL15 50% to the far column's SO at 90% (signoff/assembly16x16.toml) | assembly_read | at most 0.8 ns | 0.555 ns (ss) |

The wlen_after and enables_after rows now have about 2 ns of room, because the latches settle during the low phase, before the edge; the rows that bound the new path tightly are the latches' opening after the dummy wordlines and the setup at the pins.

The 8T hold figures sit beside the 6T cell's read-selected figures below, per corner. The 6T cell has the same pull-up, pull-down and pass-gate devices, with its wordline high and both bitlines precharged. The halving current is the spot current at that corner's VDD (K VDD^5) that halves the SNM, at the worst of the drain, p-source and n-source locations on either side. The 8T figures are from the extracted cell in the CI run of 9db9b38, the 6T ones from the bitcell6t schematic, which is not drawn. The two temperature columns come from the rows hold_snm_both_ends and halving_current_both_ends. doc/datasheet.md gives every location.

| Corner | 8T hold SNM at 1.62 V, mean - 3 sigma, -40 C / 85 C | 8T halving current, -40 C / 85 C | 6T read SNM | 6T halving current, worst location |
|---|---|---|---|---|
| tt, 1.8 V | 568.5 / 546.3 mV (563.9 at 27 C) | 114.9 / 149.8 uA (134.5 at 27 C) | 291.1 mV | 23.6 uA, n-source |
| ss, 1.62 V | 595.7 / 582.3 mV | 39.1 / 57.7 uA | 327.3 mV | 3.2 uA, n-source |
| ff, 1.98 V | 541.3 / 507.0 mV | 279.7 / 284.7 uA | 209.7 mV | 47.8 uA, n-source |
| sf, 1.62 V | 454.3 / 462.9 mV | 105.6 / 145.6 uA | 208.5 mV | 2.6 uA, n-source |
| fs, 1.62 V | 636.3 / 570.6 mV | 47.8 / 59.1 uA | 359.4 mV | 28.2 uA, n-source |

The decoupled read port is what the comparison shows. At ss the 6T cell's read margin halves at 3.2 uA, while the 8T cell holding its data needs 39.1 uA, and at sf the ratio is 2.6 uA against 105.6 uA.

Read access, CLK to Q and the SE edge per corner, beside the same figures before the read and decode paths were rebuilt (commit 20cf2d0, whose read path the CI run of 59baa9c measured). The SE edge was measured then only at ss, -40 C, where it took 0.81 ns.

| Corner | Read access, -40 C / 85 C | 20cf2d0 | CLK to Q, -40 C / 85 C | 20cf2d0 | SE 10 to 90%, -40 C / 85 C | Slowest write flip of 40 samples, -40 C / 85 C | Model against transistors |
|---|---|---|---|---|---|---|---|
| tt | 0.819 / 0.832 ns | 1.118 / 1.106 ns | 1.207 / 1.236 ns | 2.117 / 2.135 ns | 0.073 / 0.075 ns | 0.160 / 0.165 ns | 3.90% |
| ss | 1.289 / 1.237 ns | 1.809 / 1.676 ns | 1.872 / 1.809 ns | 3.335 / 3.162 ns | 0.091 / 0.090 ns | 0.282 / 0.274 ns | 3.14% |
| ff | 0.585 / 0.609 ns | 0.792 / 0.814 ns | 0.869 / 0.917 ns | 1.532 / 1.593 ns | 0.066 / 0.067 ns | 0.101 / 0.109 ns | 4.54% |
| sf | 1.080 / 0.982 ns | 1.468 / 1.289 ns | 1.614 / 1.480 ns | 2.755 / 2.481 ns | 0.100 / 0.091 ns | 0.194 / 0.175 ns | 3.25% |
| fs | 1.033 / 1.042 ns | 1.451 / 1.415 ns | 1.491 / 1.518 ns | 2.693 / 2.680 ns | 0.076 / 0.081 ns | 0.237 / 0.245 ns | 3.81% |

The read access at ss, -40 C, 1.289 ns, meets the plan's design target of 1.3 ns at the worst corner. Of the 0.52 ns won there, RDONE taken from the replica's sense output removes the replica's own latch and buffer, and the tapered SE driver brings SE to Q from 0.5 ns to 0.43 ns and SE's edge from 0.81 ns to 0.09 ns. CLK to Q gains another 0.9 ns at ss, because the far wordline now rises 0.63 ns after CLK instead of 1.53 ns.

| Corner | Setup | Hold | Precharge after RWL | Latches open after the dummy wordlines | CLK to the far wordline | Write release after WWL | SE margin | WBL droop |
|---|---|---|---|---|---|---|---|---|
| tt | 0.319 ns | 0.070 ns | 0.148 ns | 0.252 ns | 0.423 ns | 0.267 ns | 0.216 ns | 115.8 mV |
| ss | 0.487 ns | 0.062 ns | 0.304 ns | 0.456 ns | 0.630 ns | 0.458 ns | 0.325 ns | 111.0 mV |
| ff | 0.268 ns | 0.067 ns | 0.087 ns | 0.159 ns | 0.327 ns | 0.184 ns | 0.161 ns | 126.4 mV |
| sf | 0.440 ns | 0.083 ns | 0.278 ns | 0.397 ns | 0.593 ns | 0.407 ns | 0.284 ns | 136.4 mV |
| fs | 0.394 ns | 0.047 ns | 0.135 ns | 0.273 ns | 0.505 ns | 0.286 ns | 0.264 ns | 76.7 mV |

Setup and hold are measured through control's input latches, clock buffer and predecoders with the drawn row-driver column as their load (bench port_timing, which holds no bitcell): a capture passes when the predecoded lines at the far driver have settled before WEN or REN reaches 10% of VDD there, and the latched WE, RE and D before WLEN does, and stay so until CLK falls. Hold is now positive, because the latches close at the CLK rise itself. CLK to Q is measured on the read path of read_access with control and the decoder in front. The control bench writes row 15, reads row 0 holding the inverse of its bit, writes row 15 again after that read, reads it, and ends with an idle cycle, with the address changing at each CLK fall, through the whole top with the critical row and column. It checks row 0's bit, that SE stays low in both writes, and writes control.raw with the nodes behind its rows. The row decoder's bench takes WLEN and the latched inputs from control, writes and reads every address with the address changing at each fall, and counts wrong, overlapping or glitching wordlines and any rise of a wordline that is not addressed.

The SE margin is now set on purpose by the known delay from the replica's sense output to SE (the slice's inverter, 65 um of RDONE wire, sense_enable's inverter, NAND and driver): 0.161 ns at ff, the smallest corner, and 0.139 ns at the worst of 40 mismatch samples there (doc/crossings.md). The WBL droop is the lowest write bitline in the read and idle cycles, with the lines that pass through the leaves now carried as ports (doc/failures.md).

The macro bench drives every input from a kit dfxtp_1 register on the bench clock, so the launch follows the corner and the macro's hold is exercised at every corner. Each Q pin is loaded by a kit buf_1 rather than a register, because 16 more registers would take a run past 3.5 GB. The bench writes the checkerboard and reads it back word by word, then the same with its inverse, then writes every word with its own address in each nibble and reads all 16. It ends with a read of mixed data, an idle cycle, a WE = RE = 1 write, another idle cycle and a read-back. Errors count every wrong bit of every read, a second change of Q within a read cycle, and any change of Q in a write, idle or WE = RE = 1 cycle. Power is averaged over the 64 alternating write and read cycles.

The leakage bench prints the pull-up's share of the array's standby current from a lone pull-up of the bitcell's size in the same deck, times the core's 289 cells (90.4% at ff), and the standby current of the row decoder and column periphery, control not included (6.04 uA, with no limit), which runs from a supply of its own in that bench. No bench probes a device inside the bitcell, because the extracted cell's devices are renumbered.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy, and each was caught in the CI run of 9db9b38.

| Fault | Configuration | Caught by |
|---|---|---|
| replica_unloaded.patch: the replica column's read drains on VDD, off the replica RBL | butwing | read_sense_before_se in read_access (0.036 to 0.096 ns over its ten runs on a patched copy, against at least 0.1 ns) |
| replica_two_cells.patch: a second replica cell on the replica RBL, so the replica no longer tracks the real bitline | butwing | replica_tracks_bitline (35.6% at ff on a patched copy, against at most 15%) |
| march_down_order.patch: the down elements of March C- run up | butwing | bist_bench |
| pass_gate_contact.patch: the WBLB pass gate's poly contact left out of the bitcell layout | bitcell8t | LVS |
| dummy_rbl_contact.patch: the dummy-row cell keeps its via from the read drain to RBL | array16x16 | LVS |

With RDONE taken from the replica's sense output through one inverter, the unloaded replica raises SE so early that the far column's sense output has not settled, so read_access catches the fault by value. Before, the replica's own latch and buffer kept SE at least 0.14 ns behind even with no load on the replica. tests/faults/read_output_polarity.patch, which puts the Q buffer on the latch's feedback node, is kept as a listed miss: every read_access run stops with its own Error lines under it, and signoff counts a run that gives no value as no catch.

## Open list

signoff/pending lists the 32x32 macro, the specification's later work, under a key of its own, since it is not built yet. It also lists the listed miss above, one figure of the plan that is not met (the power design target of 0.4 mW at tt, now 0.461 mW), the assembly's row, which runs on the capacitance extraction and so does not carry the drawn rails' resistance, and CI's two-core wall time, at best 122.8 minutes against the 100-minute bar. Each row gives its figure and its reason. The decode-to-wordline budget (0.630 ns at ss against 1.0 ns), the read access design target (1.289 ns at ss, -40 C against 1.3 ns) and the read_access fault are met and have left the list.

## Layout

The bitcell and its three variants are drawn by one Magic Tcl script under the kit's ordinary logic rules, a second script draws the core from them, one script each draws the row driver, the three column leaves and the two periphery slices, and a last one assembles the core with its row drivers and periphery row. `make layout` writes all of them into build/layout/, and `make pictures` draws doc/bitcell8t.png, doc/array16x16.png, doc/assembly16x16.png and a PNG of each drawn leaf from the built GDS.

![bitcell8t](doc/bitcell8t.png)

The cell is 3.85 um wide and 3.21 um tall (12.36 um2). VSS runs along its bottom edge over a p-tap and VDD along its top edge over an n-tap, with WWL and RWL crossing between them. The read stack has its own diffusion on the left, with its VSS source at the cell's left edge and its RBL drain next to WBL, and the latch with its pass gates sits on the right, with the two pull-ups in an n-well island under VDD. MRD's gate is carried up past the RWL contact to a contact above it, where a strap from Q reaches it. Every contact and via lies inside the cell, and only the rails, the n-well and the lines that run edge to edge meet the neighbouring cells. Magic extracts 5.46 fF of wiring from the cell.

| Port | Layer | Via at x | Direction in the array |
|---|---|---|---|
| WWL, RWL | metal 1 | | across, edge to edge |
| RBL | metal 2, 0.92 to 1.06 um, widening to 1.18 um at its via | 1.05 um | down, edge to edge |
| WBL | metal 2, 1.56 to 1.70 um, widening to 1.44 um at its via | 1.57 um | down, edge to edge |
| WBLB | metal 2, 3.46 to 3.72 um | 3.59 um | down, edge to edge |
| VDD, VSS | metal 1, on the top and bottom edges | | across, shared with the next row |
| Q, QB | metal 1 pad on the storage node | | none (ports for the benches) |

A metal 2 VSS shield runs down the cell at x = 0.26 um, with a via onto the VSS rail. RBL therefore lies between the shield and its own column's WBL, and the WBLB of the column on the left faces the shield, so every coupling of RBL is inside the cell's own extraction. RBL and WBL narrow to 0.14 um away from their vias, 0.5 um apart, because a read of 1 swings RBL rail to rail beside a WBL that must stay within 160 mV of VDD. With 0.26 um lines 0.26 um apart, a read of 1 in the far column pulled WBL15 down 136 mV at tt in the control bench. Narrowed, the coupling is 0.26 fF a cell and the droop 110 mV at tt and 120 mV at ff. A WBLB is 0.26 um from the next column's shield. The periphery lands its 0.26 um lines on the narrow ones at the via's x.

The same script draws three variants with the same devices, each a leaf with its own schematic (xschem/bitcell8t_dummy.sch, xschem/bitcell8t_replica.sch, xschem/bitcell8t_replica_cell.sch). The dummy-row cell leaves out its three bitline vias, so WBL, WBLB and RBL pass over it as plain wires, and each write pass gate's bitline landing is joined in metal 1 to its own storage node. Its read stack's drain is left on a floating pad. The replica-column cell keeps all its contacts, but its wordline bands stop 0.14 um inside its left edge and 0.1 um inside its right edge, and a metal 1 strip over the read stack's source ties both bands to the VSS rail, so its three gates are off. The replica cell, where the dummy row meets the replica column, has its read stack's data gate drawn to VDD instead of its Q node, so its read stack is on in every read whatever the cell holds.

![array16x16](doc/array16x16.png)

The core (layout/array16x16.tcl) holds the 16 by 16 array of bitcell8t, the dummy row above row 15 and the replica column past column 15. Odd rows are flipped, so each pair of rows shares a VDD rail and its n-well islands, and neighbouring pairs share a VSS rail. The dummy row (row 16) is not flipped and shares the VSS rail of row 15. Columns repeat without a flip, because the islands of neighbouring columns stay 2.08 um apart.

| Part | Cells | Lines |
|---|---|---|
| array, rows 0 to 15, columns 0 to 15 | bitcell8t | WWLr, RWLr, WBLc, WBLBc, RBLc |
| dummy row, row 16 | bitcell8t_dummy | DWWL, DRWL; the real bitlines pass over it |
| replica column, column 16, rows 0 to 15 | bitcell8t_replica | RBL is DRBL, WBL tied to VDD, WBLB tied to VSS |
| replica cell, row 16, column 16 | bitcell8t_replica_cell | DWWL, DRWL, DRBL |

The replica column lies past the far end of every real wordline. Its WBL has a via onto the VDD rail on the core's top edge and its WBLB a via onto the VSS rail on the bottom edge. The storage nodes of the dummy row and of the replica column are labelled in the core (q_16_c, q_r_16 and their qb), because their cells have the same connections as the rest of their row or column and LVS could not name them otherwise.

Four strap columns, each 1.8 um wide, carry a 0.6 um metal 2 VDD strap and a 0.6 um VSS strap over the full height. They sit at the left edge, between columns 7 and 8, between column 15 and the replica column, and past the replica column. Every rail crosses each strap column, with a via onto its own strap. The real wordlines cross the left and middle strap columns, and only DWWL and DRWL cross the one before the replica column. Full-width metal 1 rails on the bottom (VSS) and top (VDD) edges make the first and last rows' rails as wide as a shared inner rail (0.75 um and 0.84 um).

Every pin faces the periphery. The wordlines, DWWL and DRWL end on the left edge next to column 0, and the bitlines and DRBL on the bottom edge next to row 0. VDD and VSS each have a pin on the left edge (on the rails at the first VDD and the second VSS row edge) and one on the bottom edge (the middle strap column's straps). The core is 72.65 um by 55.365 um (4,022.3 um2), of which the straps take 7.2 um of the width and the edge rails 0.795 um of the height.

| Configuration | DRC, LVS | Row | Figure (extracted) |
|---|---|---|---|
| signoff/bitcell8t.toml | clean, match | hold SNM at 1.62 V, mean - 3 sigma of 40 samples | 454.3 mV at sf, -40 C (limit 250 mV) |
| signoff/array16x16.toml (core, bitcell8t and both variants) | clean, match | standby leakage of the whole core, 289 cells, at ff, 1.98 V, 85 C | 0.202 uA storing ones, 0.195 uA storing zeros (limit 2.5 uA) |
| signoff/array16x16.toml | | RBL7 of the core against 16 tiled cells | 2.40% at sf, worst corner (limit 5%) |
| signoff/array16x16.toml | | WBL7 of the core against 16 tiled cells | 2.57% at sf, worst corner (limit 5%) |
| signoff/wl_driver.toml | clean, match | RWL rise into 16 extracted cells, REN 50% to the far-end RWL at 90% of VDD | 0.463 ns at sf (limit 0.5 ns); tt 0.287, ss 0.450, ff 0.213, fs 0.299 ns |

| Corner | Hold SNM of the extracted cell at 1.62 V, mean - 3 sigma |
|---|---|
| tt, 27 C | 563.9 mV |
| ss, -40 C | 595.7 mV |
| ff, 85 C | 507.0 mV |
| sf, -40 C | 454.3 mV |
| fs, 85 C | 570.6 mV |

The bitline capacitance bench (bench/bitline_cap.sp) ramps RBL7 and then WBL7 of the extracted core from VDD to 0, with every other line held, and divides the charge each line gives up by VDD. It does the same for a column of 16 extracted bitcell8t in the same deck, with every cell storing 1.

| Corner | RBL7, core | RBL, 16 tiled cells | WBL7, core | WBL, 16 tiled cells |
|---|---|---|---|---|
| tt | 23.11 fF | 22.60 fF | 17.15 fF | 16.73 fF |
| ss | 23.95 fF | 23.44 fF | 17.59 fF | 17.18 fF |
| ff | 22.17 fF | 21.66 fF | 16.65 fF | 16.24 fF |
| sf | 21.68 fF | 21.17 fF | 16.39 fF | 15.98 fF |
| fs | 24.75 fF | 24.24 fF | 18.00 fF | 17.59 fF |

The core's lines also carry the dummy row's cell and a stub through the bottom rail, which the tiled column leaves out. The difference is the same at every corner (0.51 fF on RBL, 0.41 fF on WBL), so it is wire and not junction, and it is less than the wire that the dummy cell extracted alone puts on those lines. The worst differences are 2.40% on RBL and 2.57% on WBL, both at sf. No coupling of either line is left outside the cells.

These figures come from `signoff run signoff/bitcell8t.toml` and `signoff run signoff/array16x16.toml` on commit ad448f6, both ending in SIGNOFF PASS. The leakage bench (bench/array_leakage.sp, written by scripts/array_leakage_bench.tcl) holds the extracted core alone, with every wordline low, DWWL and DRWL too, and every bitline and DRBL held at VDD by sources whose current is counted with the core's supply. It fails unless every storage node sits within 10% of its rail, the dummy row's checkerboard and the replica column's 1 included. Two planted layout faults are caught by LVS: tests/faults/pass_gate_contact.patch leaves out the poly contact of the WBLB pass gate (signoff/bitcell8t.toml), and tests/faults/dummy_rbl_contact.patch keeps the dummy-row cell's via from its read drain to RBL, so that every column's RBL would carry one more read stack (signoff/array16x16.toml).

### Column periphery

The three column leaves are drawn in the same manner, one column (3.85 um) wide, so that each stacks under a column of the array. The stack runs from the array down: rbl_precharge (2.40 um tall), write_driver (5.00 um) and read_sense (11.10 um), 18.5 um in all, with D and Q leaving on the bottom edge of read_sense. Every contact and via lies inside its leaf, each leaf ties its own wells with its own taps, and every port is labelled on metal in the top cell. The layout scripts share their drawing helpers through layout/draw.tcl, whose `newcell` cuts Magic's search path before it loads a cell, because the kit's SRAM macros hold a write_driver of their own.

The column's bitlines land on the top edge of each leaf in metal 2, at the x positions of the redrawn cell, and lines that a leaf does not use pass straight through it. Horizontal lines run edge to edge in metal 1, so that 16 leaves side by side join them.

| Line | Layer | x from the left edge | rbl_precharge | write_driver | read_sense |
|---|---|---|---|---|---|
| VSS shield | metal 2 | 0.13 to 0.39 um | kept free | kept free | kept free on the top edge |
| RBL | metal 2 | 0.92 to 1.18 um | edge to edge, precharge drain | edge to edge | from the top edge to the sense gate and keeper |
| WBL | metal 2 | 1.44 to 1.70 um | edge to edge | from the top edge to the drivers | none |
| WBLB | metal 2 | 3.46 to 3.72 um | edge to edge | from the top edge to the drivers | none |
| D | metal 2 | 2.47 to 2.73 um | none | from the inverter and NAND gates to the bottom edge | edge to edge |
| Q | metal 2 | 2.07 to 2.33 um | none | none | from the output inverter to the bottom edge |
| PCHB, WDEN, SE | metal 1 | across | PCHB | WDEN | SE |
| VDD, VSS | metal 1 rails | across | VDD on the bottom edge | VSS on the bottom edge, VDD on the top edge | VSS on the bottom edge, VDD and VSS between the tiers, VDD 0.14 um below the top edge |

rbl_precharge is one p-device under its VDD rail and n-tap, with its drain on RBL and PCHB across above it. write_driver has an n-row above its VSS rail and a p-row below its VDD rail, with five gate columns: the data inverter, the WBL NAND (DB, WDEN) and the WBLB NAND (WDEN, D). The two WDEN gates face each other and share one poly bridge, which takes WDEN from its metal 1 line, and D reaches the inverter and the WBLB NAND on a metal 1 strap between the rows. read_sense is three tiers sharing their rails: the Q, LF and SEB inverters at the bottom, the input and hold tristates of the latch around LB in the middle, and the RBL inverter with its keeper at the top, next to RBL. The latch's middle gates are cut between its rows, and their six poly contacts sit on three levels 0.65 um apart for the NPC spacing. Metal 2 carries SO, SE, SEB, LB and LF between the tiers and joins the two VSS rails and the two VDD rails. SO, LB and LF are labelled on metal (SO on metal 1, LB and LF on metal 2), so the extracted leaf keeps them for the benches that preset or read them.

Each leaf has a configuration of kind analog with its own row on the extracted leaf, with 16 extracted cells on its bitline and every input fed through a kit buffer. Each bench sets the cells' states (and the latch's, in read_sense) with .ic and fails unless they are within 10% of their rails before it measures and after it.

| Configuration | Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| signoff/rbl_precharge.toml | RBL from 0 V, PCHB 50% to RBL 90% | at most 1.0 ns | 0.406 ns | 0.656 ns | 0.301 ns | 0.608 ns | 0.433 ns |
| signoff/write_driver.toml | WDEN 50% to WBL 10%, D low before WDEN | at most 0.5 ns | 0.234 ns | 0.369 ns | 0.181 ns | 0.292 ns | 0.317 ns |
| signoff/read_sense.toml | RBL through the sense's trip to Q 50%, SE high | at most 0.6 ns | 0.253 ns | 0.404 ns | 0.179 ns | 0.293 ns | 0.356 ns |

All three end in SIGNOFF PASS, DRC clean and LVS matched. These figures are from the CI run of 9db9b38, with the redrawn cell's bitlines as the load and every line that passes through a leaf (WBL and WBLB in rbl_precharge, RBL in write_driver, D in read_sense) a port of it, tied to a quiet level in the leaf's bench. The precharge at ss (0.656 ns) is over the plan's target of 0.5 ns and inside its row's limit. The extracted wiring capacitance is 3.13 fF for rbl_precharge (9.24 um2), 6.88 fF for write_driver (19.25 um2) and 15.06 fF for read_sense (42.74 um2). signoff/butwing.toml gives each leaf its layout key, so every bench there simulates the extracted leaves. spice/butwing.spice places a strap slice under each strap column and has no estimated PCHB, WDEN and SE wires left, since the drawn leaves and slices carry those lines. The read and write benches at tt, from `signoff sim signoff/butwing.toml BENCH --corner tt -j 2` with the column leaves on their schematics and then extracted, are below. Both runs were made on the earlier cell, with the replica still in SPICE, to isolate what the three leaves change. The write flip is the slowest of 40 samples.

| Figure at tt, -40 C / 85 C | Schematic leaves | Extracted leaves |
|---|---|---|
| Read access (access_ns) | 0.784 / 0.798 ns | 1.084 / 1.072 ns |
| CLK to Q (clk_to_q_ns) | 1.744 / 1.792 ns | 2.044 / 2.066 ns |
| SE margin in read_access (se_margin_ns) | 0.278 / 0.288 ns | 0.412 / 0.410 ns |
| Write flip (flip_ns) | 0.170 / 0.180 ns | 0.168 / 0.178 ns |

The read is 0.29 ns slower with the extracted leaves. The RBL fall moves by less than 10 ps, while RWL to SE grows by 0.17 ns and SE to Q by 0.12 ns. The replica's sense is the same leaf, and read_sense's own bench gave 0.248 ns extracted against 0.187 ns on the schematic at tt in those runs. The tall sense leaf puts 2 to 2.5 fF of wire on each of SO, SE, SEB, LB and LF, and SE carries that in each of the 16 columns.

### Row driver

wl_driver is drawn beside one row, 3.21 um tall and 10.33 um wide (33.16 um2), with the row's VSS rail on its bottom edge and VDD on its top edge in metal 1, so that drivers stack and mirror like the rows. From left to right it holds the write inverter, the write NAND3, the read NAND3 and the read inverter. The NAND3 stacks are single 1.26 um n-fingers, and each inverter's 2.0 um pull-up and 1.0 um pull-down are drawn as four and two 0.5 um fingers. WWL and RWL leave its right edge in metal 1 at the cell's own wordline bands. All eight predecoded lines (PA0 to PA3, PB0 to PB3) run up the driver column as metal 2 tracks past every row, with WEN and REN beside them, edge to edge, and each driver's PA and PB inputs are short bars under the tracks that the assembly joins to its row's two lines by vias. A p-tap runs under the VSS rail and an n-tap stands at the left end.

Its configuration (signoff/wl_driver.toml) holds the RWL rise into a row of 16 extracted cells, all storing 1 so that every read stack loads the line, from REN 50% to the far-end RWL at 90% of VDD: 0.463 ns at sf against at most 0.5 ns, in the CI run of 9db9b38 (tt 0.287, ss 0.450, ff 0.213, fs 0.299 ns). The benches take the row-driver column from spice/row_drivers.spice, where every driver's tracks are ports, so the predecoded lines, WEN and REN carry the drawn drivers' wire and no estimate.

### Assembly

![assembly16x16](doc/assembly16x16.png)

layout/assembly16x16.tcl places the core with the row-driver column on its left and the periphery row below it. The 17 wl_driver are flipped with the rows, with the dummy row's driver on top. The eight predecoded lines run as metal 2 tracks up the whole driver column, and row r takes PA(r mod 4) and PB(r div 4) by a via from its track onto its own bar. The dummy row's driver has both bars on its VDD rail, so it is always selected. Under each column of the core the periphery row holds rbl_precharge, write_driver and read_sense, under each of the four strap columns a strap slice, and under the replica column the replica slice. SE ends inside the replica slice, so the piece of SE in the strap slice past it is tied to that slice's VDD strap. The storage nodes of the dummy row and of the replica column are labelled again in the assembly's top cell, because LVS cannot tell those cells apart once the core is a subcell.

| Pins | Layer | Edge |
|---|---|---|
| PA0 to PA3, PB0 to PB3, WEN, REN | metal 2 | bottom of the driver column |
| D0 to D15, Q0 to Q15 | metal 2 | bottom of the periphery row |
| SE, WDEN, PCHB | metal 1 | left of the periphery row |
| RDONE | metal 3 | bottom of the replica slice |
| VDD, VSS | metal 2 | the straps of every strap slice, on the bottom edge |

The assembly is 82.98 um by 73.865 um (6,129.3 um2 bounding box), against the plan's estimate of 6,130 um2 and 44,330 um2 for OpenRAM's 16x16. The 10.33 by 18.5 um corner below the drivers is left empty for control and the predecoders.

Its configuration (signoff/assembly16x16.toml) runs DRC and LVS against spice/assembly16x16.spice, which places the row-driver column (spice/row_drivers.spice, the 17 drivers on their tracks with no wire estimates) and the periphery row (spice/periphery_row.spice, column_io with both slices) around the core. Its row reads row 15 holding all ones on the extracted assembly, so that all 16 bitlines discharge at once. The bench (bench/assembly_read.sp, written by scripts/assembly_bench.tcl) starts from stored states in every cell and sense latch, releases PCHB and then raises REN and SE from sources through kit buffers, and gives no figure unless PCHB is off before RWL15 opens, every Q reads 1, RDONE has fallen and no cell has moved.

| Corner | RWL15 50% to the far column's SO at 90% (at most 0.8 ns) |
|---|---|
| tt | 0.361 ns |
| ss | 0.555 ns |
| ff | 0.269 ns |
| sf | 0.461 ns |
| fs | 0.462 ns |

`signoff run signoff/assembly16x16.toml -j 1` pinned to one core ends in SIGNOFF PASS. Two such runs took 888 s and 684 s of CPU (user plus system, 14.8 and 11.4 minutes of wall time), as the machine's load changed, with a largest process of 2,605,728 kB (2.49 GiB), a read run. The row runs on the capacitance extraction. With wire resistance extracted as well (45,000 resistors, rails included) the same read gives 0.417 ns at tt against 0.361 ns, but that one run took 28.7 CPU minutes, so it stays outside CI.

## Set-up and tests

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME` (platform sky130hd), Tcl 8.6 with tcltest, make, and `signoff`, the sign-off command installed on the project's machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending.

Build everything and run the macro's main bench at the typical corner:

```
make macro
```

Build everything and run the tests, which is what CI runs (.ci/run installs what is missing first):

```
make test
```

`make test` builds the leaf netlists from the schematics and the layouts from their Magic scripts, checks that the generated netlists and decks equal what their scripts write, runs the tcltest suite (tests/all.tcl, which ends with a line 'N passed, N failed'), prints signoff/pending and runs `signoff run` on signoff/bitcell8t.toml, signoff/array16x16.toml, signoff/wl_driver.toml, the three column leaves' configurations (signoff/rbl_precharge.toml, signoff/write_driver.toml, signoff/read_sense.toml), signoff/assembly16x16.toml and signoff/butwing.toml, in that order. The layout plots need Python with the klayout module (`make pictures PYTHON_EXE=...`), and the datasheet's plots need matplotlib, which `make plots RUN=build/signoff/butwing` installs into a virtual environment under build/ from PyPI before it draws them from a whole run's folders. CI draws neither. While designing, one bench runs at one corner with `signoff sim signoff/butwing.toml BENCH --corner tt`.

## CI and run times

CI runs the tcltest suite and then `signoff run` on the eight configurations: bitcell8t, array16x16, wl_driver, rbl_precharge, write_driver, read_sense, assembly16x16 and butwing. .ci/run runs the whole of it under `/usr/bin/time -v` and ends by printing the CPU time that the kernel charged to it and to every process it waited for (user plus system), the largest resident set of any one of them, and its wall time. CI's bar is the wall time of one whole run on two cores, at most 100 minutes.

| Run | Wall time | CPU, user + system, from the kernel | Largest process |
|---|---|---|---|
| clean clone of cf59d07, `taskset -c 0,1 bash .ci/run`, empty HOME | 9,928 s (165.5 minutes) | 312.3 minutes (18,295 s user, 442 s system) | 3,345,732 kB (3.19 GiB), a macro run |
| clean clone of 9db9b38, the same command | 7,368 s (122.8 minutes) | 229.4 minutes (13,549 s user, 214 s system) | 3,346,128 kB (3.19 GiB), a macro run |
| clean clone of 59baa9c, the same command | 4,425 s (73.8 minutes) | 139.3 minutes (8,103 s user, 255 s system) | 3,482,520 kB (3.32 GiB), a macro run |

The run of cf59d07 passed the test suite (150 passed, 0 failed) and ended all eight configurations in SIGNOFF PASS, with every planted fault caught. Since 9db9b38 only documents, two comments and the measurement procedures of meas/wordlines.tcl had changed, so it ran the same simulations, and no other process ran on the machine during it, yet the kernel charged it 36% more CPU (butwing's rows took 7,968 s and its faults 1,112 s against 928 s before). Its wall time, 165.5 minutes, is the larger miss of the two-core bar, and the open list keeps the best figure, 122.8 minutes. The clone lay outside the project's folder, so signoff found no lock to compare. The project's copy of the lock equals the locked one (an rsync dry run listed no difference, and `signoff lock` in the project's folder ends in LOCK PASS).

The run of 9db9b38 passed the test suite (150 passed, 0 failed) and ended all eight configurations in SIGNOFF PASS, but it misses the two-core bar by 23 minutes, and signoff/pending lists that. For its first 36 minutes, and again from minute 60 to minute 75, other simulations ran on the machine's six other cores (make read-mismatch, then single-corner benches), which may have lengthened its wall time a little but does not explain the CPU. The CPU grew by 90 minutes: the assembly's configuration (about 14 minutes on one core), port_timing's search through the input latches and the drawn row-driver column (about 7 minutes a corner), the longer control bench, and the replica fault, which now reruns read_access at five corners and both temperatures (the faults took 928 s of wall time). The levers that keep every row and corner are the 16x16 macro's address pass, which the row_decoder bench repeats, a shorter port_timing search, and the macro's saved vectors.

The largest process is a macro run, almost all of it the kit's per-instance model cards, not saved vectors. At 3.35 million kB a macro run is under the plan's 3.5 GB, and a run on eight cores lost one to the kernel's out-of-memory killer with eight runs at once, so the Makefile gives signoff at most six jobs (doc/failures.md). The deck saves only CLK, WE, the 16 Q pins and the supply current in its long run.

| Macro run, on the drawn core, leaves and periphery row | Bit errors | Average power |
|---|---|---|
| tt, 1.8 V, 27 C | 0 of 50 reads | 0.461 mW |
| ss, 1.62 V, -40 C | 0 of 50 reads | 0.351 mW |
| ff, 1.98 V, 85 C | 0 of 50 reads | 0.613 mW |
| fs, 1.62 V, 85 C | 0 of 50 reads | 0.387 mW |
| sf, 1.62 V, -40 C | 0 of 50 reads | 0.341 mW |
| ff, 85 C, 1.62 V (crossing, `signoff sim`) | 0 of 50 reads | 0.400 mW |
| ff, -40 C, 1.98 V (crossing, `signoff sim`) | 0 of 50 reads | 0.554 mW |

The five corner rows are from the CI run of 9db9b38. The two crossings come from doc/crossings.md and were run on the design before the input latches and the new read path.

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review of the plan: each failing case, its fix and the test or run that covers it |
| doc/failures.md | each design failure met so far, with its cause and fix |
| doc/crossings.md | the block benches at the crossings of the specification's ranges |
| doc/datasheet.md | the datasheet: pins, operating conditions, timing, power, stability, area and the controller's interface |
| doc/model.md | the timed model, its corner table and its agreement with the transistors |
| doc/march_c.md | the March C- controller, its testbench, reset test and flow |
| signoff/pending | the open list that CI prints |

The design rests on "The Impact of Gate Oxide Breakdown on SRAM Stability" (IBM Research Report), Sections II and III, for the power-law spot I = K V^5, its three locations and the butterfly SNM, and on "Effect of oxide breakdown on RS latches" (Microelectronics Reliability 47, 2007), Sections 2 and 3, for the drain breakdown path.
