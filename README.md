# Butwing

Butwing is a 16-word by 16-bit SRAM macro for the register file of a small processor core, built on SKY130 from nfet_01v8 and pfet_01v8 alone. Every bitcell is an 8T cell with its own read port, a two-transistor stack on a read wordline and a single-ended read bitline, so a read never touches the storage nodes. A leaky cell, such as one with a gate-oxide breakdown spot of a few microamps, then only has to beat its hold margin and not its read margin, and it keeps its data while its row is read. One row holds one whole word, so every write is a full-row write and no cell is ever half selected. The macro runs from 1.62 to 1.98 V and from -40 to 85 C with no trim.

One access is made per clock. Inputs are registered on the rising edge of CLK, the selected row's wordline is on while CLK is high, and while CLK is low every wordline is off, the read bitlines are precharged and the write bitlines are held high. The low phase is also the standby state. In a read, the output latch opens once, when a replica column shows that the read bitlines have had time to fall, so Q changes exactly once per read and holds through write and idle cycles. WE has priority, so WE = RE = 1 is a write.

## Block diagram

```
            CLK WE RE A[3:0]            D[15:0]
                 |                        |
        +--------v------------------------v---------+
        | control: input registers (dff), WLEN      |
        | delay, PCHB, WDEN, replica column -> SE    |
        +---+---------------+----------+--------+---+
            | AR, WLEN,     | PCHB     | WDEN   | SE
            | WER, RER      |          | DR     |
   +--------v-------+  +----v----------v--------v------------------+
   | row_decoder    |  | 16 x column_io:                            |
   | 2 predecoders, |  |   write_driver (WBL, WBLB from DR)         |
   | 16 wl_driver   |  |   rbl_precharge (RBL)                      |
   +---+--------+---+  |   read_sense (skewed inverter, keeper,     |
       | WWL    | RWL  |   latch open while SE, output buffer -> Q) |
   +---v--------v------+----+------+------+--------------------------+
   | array16x16: 256 bitcell8t  |  WBL WBLB RBL per column
   | with estimated wire loads  |
   +----------------------------+
```

| Block | Kind | File |
|---|---|---|
| bitcell8t, bitcell6t | leaf (xschem) | xschem/bitcell8t.sch, xschem/bitcell6t.sch |
| wl_driver, rbl_precharge, read_sense, sense_enable, write_driver | leaf (xschem) | xschem/ |
| dff, inv, inv_4, nand2, nand3, nor2 | leaf (xschem), used by control and row_decoder | xschem/ |
| row_decoder, control, replica, column_io, butwing | SPICE | spice/ |
| array16x16 and its stored-state files | SPICE written by scripts/array16x16.tcl | spice/array16x16.spice, spice/states/ |

bitcell6t has the same pull-up, pull-down and pass-gate devices as bitcell8t without the read stack. It is not part of the macro and serves only the read-disturb comparison.

## Results

RESULTS_TABLE

## Set-up and tests

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), ngspice, xschem, Tcl 8.6 with tcltest, make, and `signoff`, the sign-off command installed on the project's machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending.

Build everything and run the macro's main bench at the typical corner:

```
make macro
```

Build everything and run the tests, which is what CI runs (.ci/run installs what is missing first):

```
make test
```

`make test` builds the leaf netlists from the schematics, checks that the generated netlists and decks equal what their scripts write, runs the tcltest suite (tests/all.tcl, which ends with a line 'N passed, N failed'), prints signoff/pending and runs `signoff run signoff/butwing.toml`. While designing, one bench runs at one corner with `signoff sim signoff/butwing.toml BENCH --corner tt`.

CI_TIMES
