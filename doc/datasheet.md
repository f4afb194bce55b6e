# Butwing datasheet

Butwing is a 16-word by 16-bit SRAM macro for the register file of a small processor core on SKY130, built from nfet_01v8 and pfet_01v8 alone. Each bitcell is an 8T cell whose read port, a two-transistor stack on its own read wordline (RWL) and read bitline (RBL), never touches the storage nodes. A cell with a gate-oxide breakdown spot then only has to beat its hold margin, not a read margin, so it keeps its data while its row is read. One row holds one word, so every write is a full-row write. The macro does one access per clock and has no trim.

## Block diagram

```
            CLK WE RE A[3:0]            D[15:0]
                 |                        |
        +--------v------------------------v---------+
        | control: input latches, WLEN two gates    |
        | after CLK, PCHB, WDEN, sense_enable -> SE  |
        +---+---------------+----------+--------+---+
            | A, WLEN,      | PCHB     | WDEN   | SE        ^ RDONE
            | WE, RE        |          | D      |           |
   +--------v-------+  +----v----------v--------v-----------+------+
   | row_decoder    |  | 16 x column_io:                           |
   | 2 predecoders, |  |   write_driver (WBL, WBLB)                |
   | 16 wl_driver   |  |   rbl_precharge (RBL)                     |
   | on 8 tracks    |  |   read_sense (latch open while SE -> Q)   |
   +---+--------+---+  | replica slice: DRBL sensed -> RDONE       |
       | WWL    | RWL  +----+------+------+---------------------------+
   +---v--------v------------+  WBL WBLB RBL per column, DRBL
   | array16x16: 256 bitcell8t, dummy row, replica column |
   +-------------------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock; inputs are captured by latches that close on its rising edge, the selected wordline is on while it is high |
| WE | in | write enable, has priority over RE |
| RE | in | read enable |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, changes once per read and holds through write and idle cycles |
| VDD, VSS | supply | 1.62 to 1.98 V |

| WE | RE | Cycle | Q |
|---|---|---|---|
| 0 | 0 | idle | holds |
| 0 | 1 | read of word A | takes word A once, CLK-to-Q after the rising edge |
| 1 | x | write of D into word A | holds |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| Clock | 100 MHz, high phase 5 ns |
| CLK low | any time; the low phase is also the standby state (wordlines off, read bitlines precharged, write bitlines held high) |
| CLK high during a read | any time; the keeper holds the read bitline of a column that reads 0 (see below) |

The low phase precharges the read bitlines, so a read needs at least the 5 ns high phase of a 100 MHz clock at every corner and the low phase that follows it.

## Timing

A, D, WE and RE are captured by control's input latches, which open once the previous access's dummy wordlines are below 10% of VDD and close at the rising edge of CLK. Setup is measured through the latches and the predecoders: the predecoded lines at the far row driver must have settled before WEN or REN reaches 10% of VDD there, and the latched WE, RE and D before WLEN does. Hold is the time after the rising edge for which those nodes must stay within 10% of their rails. Both are the worst over A, D, WE and RE and over capturing 1 and 0 (bench port_timing, which holds no bitcell). CLK-to-Q runs from CLK 50% at the macro pin to Q 50% at the pin for the far-end cell of the far column, through control and the decoder, worse of reading 1 and 0 (bench read_access). Read access runs from the far-end RWL 50% to Q 50%, and the write flip from WWL 50% at the far-end cell to the cell's flip, the slower direction, worst of 40 mismatch samples (bench write_flip). That bench enables the write drivers before the wordline rises, while in the macro WDEN rises with the wordline, so the macro's cells flip later than the figures in the table. Read access, CLK-to-Q and the write flip come from the CI run of 9db9b38, setup and hold from `signoff sim signoff/butwing.toml port_timing --corner C` on the same tree, all on the extracted bitcell and its variants, the extracted row drivers and periphery row, and control, the latches and the predecoders from their schematics.

| Corner | Setup | Hold | CLK to Q, -40 C / 85 C | Read access, -40 C / 85 C | Write flip, 40 samples, -40 C / 85 C |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.319 ns | 0.070 ns | 1.207 / 1.236 ns | 0.819 / 0.832 ns | 0.160 / 0.165 ns |
| ss, 1.62 V, -40 C | 0.487 ns | 0.062 ns | 1.872 / 1.809 ns | 1.289 / 1.237 ns | 0.282 / 0.274 ns |
| ff, 1.98 V, 85 C | 0.268 ns | 0.067 ns | 0.869 / 0.917 ns | 0.585 / 0.609 ns | 0.101 / 0.109 ns |
| sf, 1.62 V, -40 C | 0.440 ns | 0.083 ns | 1.614 / 1.480 ns | 1.080 / 0.982 ns | 0.194 / 0.175 ns |
| fs, 1.62 V, 85 C | 0.394 ns | 0.047 ns | 1.491 / 1.518 ns | 1.033 / 1.042 ns | 0.237 / 0.245 ns |
| Limit | at most 0.5 ns | at most 0.1 ns | at most 4.5 ns | at most 3.0 ns | at most 1.5 ns |

A controller must hold its inputs stable from 0.487 ns before the rising edge to 0.083 ns after it. Q is valid 1.872 ns after the rising edge at the slowest corner, so a controller clocked by the same CLK samples it at the next rising edge.

The figure below shows a read of a 1 at the far-end cell at ss, -40 C (`make plots` from the read_access run of the CI run of 9db9b38). RWL rises, RBL falls through the sense trip, the replica's sense output raises SE through RDONE and sense_enable in 0.09 ns, and Q moves once.

![Read of a 1 at ss, -40 C](read_waveform.png)

### CLK held high

While CLK is high in a read, a column whose cell reads 0 keeps its RBL precharged only through the keeper in read_sense, against the leakage of its 15 unselected read stacks, which all store 1 in the worst case. The keeper bench holds CLK high for 200 ns with the latch open. RBL settles at most 0.020 mV below VDD (sf, 85 C, CI run of 9db9b38), and drifts by less than 1 mV/us at every corner and both temperatures, so CLK may stay high for any time (`signoff sim signoff/butwing.toml keeper --corner C`, extracted cells and the extracted read_sense, rows keeper_holds_rbl and keeper_settled).

## Power and standby leakage

| Figure | Corner | Value | Limit | Run and netlist |
|---|---|---|---|---|
| Average supply power, 100 MHz, alternating write and read of the checkerboard and its inverse | tt, 1.8 V, 27 C | 0.461 mW | at most 0.6 mW | macro bench, CI run of 9db9b38, extracted cells and leaves in SPICE levels |
| The same | ss / ff / sf / fs | 0.351 / 0.613 / 0.341 / 0.387 mW | | same run |
| Array standby leakage, the core's 289 cells with the dummy row and replica column | ff, 1.98 V, 85 C | 0.202 uA | at most 2.5 uA | leakage bench, same run, extracted cells in SPICE levels |
| Array standby leakage, whole core extracted | ff, 1.98 V, 85 C | 0.202 uA | at most 2.5 uA | signoff/array16x16.toml, same run, extracted core |
| Standby current of the row decoder and column periphery, control not included | ff, 1.98 V, 85 C | 6.04 uA | none | leakage bench, extracted leaves |

About 90% of the array's standby current flows through the pull-ups (0.42/0.18 pfet_01v8), measured on a lone device of that size.

## Stability

Hold SNM is the side of the largest square nested in the smaller lobe of the hold butterfly, at 1.62 V. The figure shows the spot-free butterfly of the extracted cell at sf, -40 C, the corner with the smallest margin, with both squares (`make plots` from the breakdown run of the CI run of 9db9b38).

![Hold butterfly at sf](butterfly.png)

| Corner | Hold SNM, mean - 3 sigma of 40 samples | Spot-free hold SNM at the corner's supply |
|---|---|---|
| tt, 27 C | 563.9 mV | 724.3 mV |
| ss, -40 C | 595.7 mV | 704.2 mV |
| ff, 85 C | 507.0 mV | 693.8 mV |
| sf, -40 C | 454.3 mV | 571.4 mV |
| fs, 85 C | 570.6 mV | 656.8 mV |
| Limit | at least 250 mV | |

At 1.4 V and tt the hold SNM is 504.3 mV (mean - 3 sigma, stretch limit 200 mV). All of these are from the CI run of 9db9b38 on the extracted cell.

A gate-oxide breakdown spot is modelled as I = K V^5 between a gate and the drain, p-source or n-source of the inverter below it, on either side of the cell. The halving current is the spot current at VDD (K VDD^5) that halves the spot-free SNM, the worse of the two sides. The 6T cell has the same pull-up, pull-down and pass-gate devices, a cell ratio of 1, and is swept in its read-selected bias (wordline high, bitlines precharged), because that is where a 6T cell is weakest. The 8T figures are from the extracted cell, the 6T figures from the bitcell6t schematic, both from the CI run of 9db9b38.

| Corner | 8T hold, drain | 8T hold, p-source | 8T hold, n-source | 6T read, drain | 6T read, p-source | 6T read, n-source |
|---|---|---|---|---|---|---|
| tt | 1318 uA | 210.7 uA | 134.5 uA | 816.7 uA | 416.1 uA | 23.6 uA |
| ss | 113.5 uA | 121.4 uA | 39.1 uA | 51.6 uA | 401.3 uA | 3.2 uA |
| ff | 4350 uA | 284.7 uA | 335.6 uA | 1056 uA | 315.0 uA | 47.8 uA |
| sf | 600.1 uA | 188.8 uA | 105.6 uA | 20.6 uA | 257.5 uA | 2.6 uA |
| fs | 848.9 uA | 181.1 uA | 59.1 uA | 6107 uA | 511.5 uA | 28.2 uA |

The worst 8T location is the n-source at ss (39.1 uA, limit at least 10 uA, stretch 25 uA). The 6T cell in read halves at 2.6 uA at sf, where the 8T cell holding its data needs 105.6 uA. The plot shows both cells' SNM against the n-source spot current at ss, -40 C.

![SNM against spot current](spot_sweep.png)

## Area and layout

The bitcell, its dummy-row, replica-column and replica-cell variants, the core, the periphery's row driver, its three column leaves and its two slices are drawn in Magic under the kit's ordinary logic rules. Each leaf is clean in DRC and matched in LVS in its own configuration (signoff/bitcell8t.toml, signoff/array16x16.toml, signoff/wl_driver.toml, signoff/rbl_precharge.toml, signoff/write_driver.toml and signoff/read_sense.toml), and the two slices in the assembly's. Control and the predecoders are still schematic.

| Block | Size | Area |
|---|---|---|
| bitcell8t, and each of its three variants | 3.85 x 3.21 um | 12.36 um2 |
| core: 16 x 16 cells, dummy row, replica column, four strap columns, edge rails | 72.65 x 55.365 um | 4,022.3 um2 |
| wl_driver, one a row | 10.33 x 3.21 um | 33.16 um2 |
| rbl_precharge, one a column | 3.85 x 2.40 um | 9.24 um2 |
| write_driver, one a column | 3.85 x 5.00 um | 19.25 um2 |
| read_sense, one a column | 3.85 x 11.10 um | 42.74 um2 |
| strap_slice, one under each of the four strap columns | 1.80 x 18.50 um | 33.30 um2 |
| replica_slice, under the replica column | 3.85 x 18.50 um | 71.23 um2 |
| assembly: the core with the 17 row drivers on its left and the periphery row below it | 82.98 x 73.865 um | 6,129.3 um2 |

The assembly (layout/assembly16x16.tcl) is the core with its row and column periphery, control and the predecoders aside, which stay schematic. It is clean in DRC and matches spice/assembly16x16.spice in LVS in its own configuration (signoff/assembly16x16.toml, CI run of 9db9b38). Its 6,129.3 um2 bounding box meets the plan's estimate of 6,130 um2 made from the leaves' sizes, against 44,330 um2 for OpenRAM's 16x16. The 10.33 by 18.5 um corner below the row drivers is left for control and the predecoders.

![assembly](assembly16x16.png)

![bitcell8t](bitcell8t.png)

![core](array16x16.png)

| Row driver | Column leaves, from the core down |
|---|---|
| ![wl_driver](wl_driver.png) | ![rbl_precharge](rbl_precharge.png) ![write_driver](write_driver.png) ![read_sense](read_sense.png) |

| Strap slice | Replica slice |
|---|---|
| ![strap_slice](strap_slice.png) | ![replica_slice](replica_slice.png) |

## Timed model

model/butwing.sv is a timed real-number SystemVerilog model with the macro's pins, for logic simulation. It reads one corner table (model/tables/CORNER.txt) and computes its read access as the wordline lag plus C_RBL (VDD - V_trip) / I_read plus the replica's sense, SE and output latch delays. doc/model.md describes it and its agreement with the transistors.

| Corner | Read access, model | Read access, extracted cells and leaves | Error (limit 15%) |
|---|---|---|---|
| tt | 0.794 ns | 0.826 ns | 3.90% |
| ss | 1.249 ns | 1.289 ns | 3.14% |
| ff | 0.581 ns | 0.609 ns | 4.54% |
| sf | 1.045 ns | 1.080 ns | 3.25% |
| fs | 1.002 ns | 1.042 ns | 3.81% |

These are RWL 50% to Q 50% for the read of a 0, the slower polarity, at each corner's own temperature, from the model bench in the CI run of 9db9b38 (the model in Icarus with the table that the same run's block simulations wrote, against read_access's circuit). The model now times the replica from its sense output through RDONE and sense_enable, and the input latches in place of the registers.

## March C- self-test controller

rtl/march_c.sv runs March C- over the 16 words through the macro's pins at 100 MHz with solid backgrounds (0x0000 and 0xFFFF), and reports the first failing word and bit. doc/march_c.md describes it.

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | the macro's CLK |
| reset_n | in | 1 | asynchronous reset, active low; every output is 0 during and after it |
| start | in | 1 | starts a run when sampled high while idle |
| Q | in | 16 | the macro's Q |
| A, D, WE, RE | out | 4, 16, 1, 1 | the macro's inputs, from registers on clk |
| done, pass | out | 1, 1 | rise together at the end of a run |
| fail_addr, fail_bit | out | 4, 4 | the first failing word and the lowest failing bit of that read |

The elements are up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0) and up(r0), 160 accesses, and done rises 163 clock edges after start. Through the sky130_fd_sc_hd OpenROAD flow at a 10 ns clock, with 2.8 ns on Q, above the macro's worst CLK-to-Q of 1.872 ns, and the macro's setup and hold rows (0.5 ns and 0.1 ns) on the outputs, it routes with no violation and has 3.292 ns of setup slack and 0.232 ns of hold slack at the slow and fast Liberty corners with a 5% derate (bist_flow in the CI run of 9db9b38).
