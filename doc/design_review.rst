Design review of the Butwing plan
=================================

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below came with a concrete failing case. The plan was fixed and no requirement was eased. A second set of cases, found by reading the plan and the specification only, follows in the second table. The last column names the test or run that covers each case, and says plainly where that test does not exist yet.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A biased bitcell is symmetric, so its DC point is the metastable one (Q = QB = 0.89 V, about 50 uA a cell at ff, 1.98 V, 85 C). A standby bench with no stored state reports milliamps, and a write bench starts with nothing to flip.
     - serious
     - Every bench sets its cells' and latches' states with .ic and .nodeset from the state files that scripts/array16x16.tcl writes, and checks each storage node it relies on within 10% of a rail before it measures.
     - leakage bench (bench/leakage.tcl refuses a run with any unresolved node); tests/cases/leakage_no_state.sp, a deck with no state that must be refused (tests/decks.test); write_flip and macro benches check their stored nodes
   * - 2
     - Standby leakage is almost all pull-up. Widening the pull-up for breakdown tolerance (0.55/0.15 leaks 10.5 nA) takes the array to 2.69 uA, over the 2.5 uA limit, while the NMOS devices carry under 1%.
     - serious
     - The pull-up is 0.42/0.18 and its leakage is budgeted on its own. The array is measured on its own supply plus its bitline currents, with the periphery on a separate supply.
     - standby_leakage row; the leakage bench prints pullup_share_pct and the periphery's own current
   * - 3
     - The kit's sf section is fast NMOS with slow PMOS and fs the reverse. The plan sized the write at sf, cold, which is the easiest write, and called fs the leaky read corner.
     - serious
     - Corner roles restated: fs writes hardest, sf has the weakest pull-up, ss at -40 C gives the lowest halving current, ss at 85 C the weakest read stack, ff at 85 C the most leakage. Read and write rows run at both temperature ends.
     - write_flip and read_access rows at every corner, at -40 C and 85 C
   * - 4
     - The sense latch opened at the clock edge while RBL was still precharged, so every read showed the precharge word first, and a write after a read changed Q.
     - moderate
     - SE rises once per read from a replica RBL, gated by the registered RE and WE, and falls with CLK. Q changes once per read and holds through writes and idle cycles.
     - read_access (both polarities, Q preset to the other value); the macro bench counts a second Q change in a read cycle and any change of Q in write cycles as errors
   * - 5
     - wl_driver had one select input, so two predecoders could not be combined, and the checkerboard puts one word in every row of equal parity, so aliased rows read back correctly.
     - moderate
     - wl_driver takes two predecoded lines. The macro pattern adds an address-in-data pass (word k holds k in every nibble).
     - macro rows
   * - 6
     - write_flip named no direction, start state or row data, and a cell starting in the written state or at the metastable point gives no flip or an instant one.
     - moderate
     - Each sample starts from a set state, writes the inverse checkerboard and then back, and reports the slower direction of the far-end cell from WWL 50% at that cell. A cell that never flips fails the run.
     - write_flip row; tests/cases/write_flip_stuck.sp, an unwritable cell that must fail (tests/decks.test)
   * - 7
     - The CPU budget was half the real one.
     - moderate
     - Budget rewritten. The macro bench sets minutes = 45. Circuit faults aim at read_access, breakdown or the model, never at a mismatch row.
     - CI wall time recorded in the README
   * - 8
     - Once the bitcell is drawn, the macro, power and leakage rows, defined on the schematic, run with extracted bitcells, and a leakage row moved to the array's configuration would leave the locked row without a bench.
     - moderate
     - The locked rows stay in signoff/butwing.toml with their benches, and their figures say they come from extracted bitcells in a SPICE array. The array's own configuration gets a leakage row of its own.
     - signoff/butwing.toml with bitcell8t's layout key; signoff/array16x16.toml with its leakage row; the README and the datasheet name each figure's netlist
   * - 9
     - The RBL keeper had no gate signal in rbl_precharge, and is needed only when CLK stops high during a read.
     - minor
     - The keeper is a weak long-channel feedback PMOS in read_sense (0.42/1.0). A single-device DC run outside the benches gave 6.3 uA for it against 128 uA of read current at ss, 85 C. With CLK held high through a read of a 0, the keeper holds RBL within 0.02 mV of VDD at ff, 85 C, settled, so the datasheet lets CLK stay high for any time.
     - read_access at fs and ss, 85 C; bench keeper with rows keeper_holds_rbl and keeper_settled at every corner and both temperatures
   * - 10
     - A skewed inverter cannot trip above VDD - Vtp, and the pfet threshold is 0.8 V or more at ss, cold, so a trip at 0.65 VDD is out of reach at 1.62 V.
     - minor
     - The trip target is 0.45 VDD or lower at ss, -40 C, and the access budget uses that swing.
     - read_access prints trip_v. The first cut trips at 0.48 VDD at ss, -40 C, above the 0.45 VDD target. A higher trip only shortens the bitline swing, and the access is 1.09 ns there. The model's V_trip parameter will come from this figure when the model is built

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Kit standard cells in control would bring pfet_01v8_hvt and special_nfet_01v8 into a macro that may use only nfet_01v8 and pfet_01v8, and no row checks device types.
     - serious
     - control's registers, delay chain and gates are the project's own leaf cells (dff, inv, inv_4, nand2, nand3, nor2) built from nfet_01v8 and pfet_01v8. Kit cells appear only in benches, as drivers and loads.
     - tests/devices.test, which fails on any device other than nfet_01v8 and pfet_01v8 in the macro's netlists
   * - 2
     - Port setup, hold and CLK-to-Q are neither defined nor tested, so a controller whose address changes 0.2 ns after the edge can meet an internal clock that arrives 0.4 ns late.
     - moderate
     - Port setup, hold and CLK-to-Q are to be measured at each corner, the macro bench run at those input limits, and the figures given to the model and the controller's flow.
     - port_timing rows (setup_time, hold_time) and clock_to_q at every corner; the macro bench driven by kit dfxtp_1 registers; the model's table and the controller's flow take the figures
   * - 3
     - No bench checks that Q holds in write, idle and WE = RE = 1 cycles, so a replica gated by NOT WE alone loses the word after an idle cycle.
     - moderate
     - The macro pattern ends with a read of mixed data, an idle cycle, a WE = RE = 1 write, another idle cycle and a read-back. Any change of Q in a write, idle or WE = RE = 1 cycle counts as an error.
     - macro rows (hold_errors is part of errors)

Findings of the first cut's review
----------------------------------

The first cut was read and simulated as at a design review, with the read and write waveforms at four corners, an SNM extraction and spot sweep written apart from the project's code, and a reading of the specification row by row. None of these cases failed a row at the time, because each bench drove the signal in question from its own source.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Precharge returned while the selected RWL was still high. PCHB reached 50% 130 to 210 ps before the far-end RWL fell below 10% of VDD at ss, sf, fs and ff, so every column reading a 1 conducted from precharge to ground.
     - moderate
     - Precharge is timed from the replica row's far-end wordlines, which are driven by the decoder's own REN and WEN and loaded like a real row, so it waits for a wordline that falls with the real one.
     - control bench through the top with the real decoder, row and column loads; its gap is held to the row precharge_after_rwl at every corner
   * - 12
     - WDEN pulsed in the read or idle cycle right after a write (68% of VDD at ss, -40 C), pulling WBL and WBLB to 0.29 V, because the write window opened while the registered WE still held the last 1. At ff the registered WE settled only 0.15 ns before WLEN.
     - moderate
     - The write window opens from the replica row's write wordline, which rises only after WLEN and the registered WE, and closes after it falls.
     - control bench (a write, a read right after it, an idle cycle); rows write_window_after_we, wlen_after_we and write_bitlines_held at every corner
   * - 13
     - The replica ran ahead of the real row. Its wordline driver was lighter loaded than REN, so SE rose about 100 ps earlier against the far-end RWL in the macro than in read_access.
     - moderate
     - The replica's wordlines come from a wl_driver on the decoder's own REN and WEN, loaded by a full row. read_access now runs through control and the decoder, so its SE margin is the macro's.
     - read_access through control; rows sense_before_se (control) and read_sense_before_se (read_access); the planted fault tests/faults/replica_unloaded.patch, the replica column off the replica RBL, which replica_tracks_bitline catches (read_sense_before_se no longer does, a listed miss on the open list); the read path's mismatch run (make read-mismatch, doc/crossings.md)
   * - 14
     - The WDEN release after the far-end WWL fell was only 61 ps at ff, 85 C.
     - minor
     - The release is timed from the replica row's far-end write wordline.
     - control bench row write_release_after_wwl
   * - 15
     - The SNM measure took the widest gap over the whole shared range of the two curves, and the nested search took the first two crossings without checking the stable point's side. The same-device 6T in read bias at sf with an 8.9 uA spot read 22.9 mV against 16.8 mV from an independent extraction, and about 22 mV where its state no longer existed.
     - serious (measure)
     - Each lobe runs from its state's stable point to the next crossing, the stable point must lie on its own side of Q = QB, and a lost state reads 0. The same sf run now reads 16.8 mV at 8.9 uA and 0 from 15.8 uA.
     - tests/snm_lobes.test (single crossing, lobe off the rails, five crossings, a lost state of each polarity), checked to fail on the earlier code
   * - 16
     - The truncated-rawfile test matched any error, since its pattern matched the file's own name. A second rawfile parser sat in bench/row_decoder.tcl. The bench posts had no tests.
     - moderate
     - The test matches the truncation message with its counts. The decoder post uses meas/rawfile.tcl and its checks moved into meas/wordlines.tcl. The leakage and macro posts moved into meas/standby.tcl and meas/macro.tcl.
     - tests/rawfile.test (checked to fail with the truncation check removed); tests/row_decoder.test, tests/standby.test and tests/macro.test, with unequal values in both orders where a worst is picked
   * - 17
     - The control and row_decoder benches ran in no row, so their checks gated nothing.
     - moderate
     - Rows of the project's own in signoff/butwing.toml.
     - signoff run: control rows, decoder_function
   * - 18
     - The periphery had no wire loads, although the macro row is defined on the schematic with wire loads.
     - moderate
     - Estimated RC loads on CLK to the 22 registers, PCHB, WDEN and SE across the columns, the predecoded lines, WEN and REN along the row drivers, and D and Q to the macro's edge, each with its length and per-micron figures in a comment.
     - macro rows
   * - 19
     - The read path had no mismatch run, though the replica timing depends on matching.
     - moderate
     - 40 samples at every corner outside CI (make read-mismatch), at 85 C. On the drawn core and leaves all 205 runs passed, with a worst SE margin of 0.321 ns at ff (0.209 ns on the earlier design).
     - doc/crossings.md; the control bench's row sense_before_se (0.1 ns) at every corner in CI
   * - 20
     - Five macro runs of 3.3 GB each ran in parallel, and one was killed for memory on a loaded machine.
     - moderate
     - The macro deck saves only what its post reads in its long run. A run still holds about 3.36 GB, almost all in the kit's per-instance model cards, so each Q pin is loaded by a kit buf_1 instead of a register to stay under 3.5 GB.
     - README records the memory of a macro run
   * - 21
     - The macro, leakage, sram6t and control benches were not run at the crossings, and the hold race at ff, -40 C, 1.98 V was not among them.
     - minor
     - Run and recorded (make crossings). The macro at ff, -40 C, 1.98 V passed on the earlier design and again on the current one (0 errors).
     - doc/crossings.md

Findings of the updated plan's review
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The CPU budget left out port timing, control, the model, both drawn configurations, the flow and the faults, about 210 CPU minutes, over 105 minutes on two cores.
     - serious
     - Port timing runs on block netlists, the write_flip and macro decks were trimmed, and the whole CI is held under 180 CPU minutes summed from its run folders.
     - CI's own accounting: .ci/run runs the whole check under /usr/bin/time -v and prints the kernel's user and system time and the largest process, and the README records them with the wall time of a whole run on two cores (finding 37).
   * - 23
     - The leakage bench probed a device inside the bitcell for the pull-up's share, and an extracted cell's devices are renumbered, so the locked leakage row would fail once the cell was drawn.
     - serious
     - The share comes from a lone pull-up of the same size in the same deck, times 256. No bench probes inside the bitcell.
     - standby_leakage row on extracted bitcells; the array's own leakage row on the extracted array
   * - 24
     - Contacts shared across a mirrored edge fail DRC in the cell's own configuration, and a tap row outside the cell leaves its bodies untied.
     - serious
     - Every contact and via lies inside the cell, only rails and wells are shared, and each cell has an n-tap under VDD and a p-tap under VSS.
     - signoff/bitcell8t.toml, DRC and LVS; the planted layout fault (a missing pass-gate poly contact) that LVS catches
   * - 25
     - A fixed 0.25 ns input launch is no hold test, too kind at ff and too harsh at ss.
     - moderate
     - The macro bench's inputs come from kit dfxtp_1 registers on the bench clock.
     - macro rows at every corner; port_timing rows
   * - 26
     - A model with only the macro's ports shows CLK to Q, and a replica term from the dummy RWL to SE counts the bitline twice.
     - moderate
     - The model exposes its RWL event and starts its replica term at the replica's sense output.
     - model_access_agreement at every corner (the model bench), and replica_tracks_bitline with its planted fault (a second replica cell)
   * - 27
     - Mirrored rows give eight separate VDD rails, which LVS reports open unless they are strapped.
     - moderate
     - The rails are strapped in metal 2 at the array's edge.
     - signoff/array16x16.toml, LVS
   * - 28
     - spice/replica.spice kept its estimated RWL and RBL loads once its cells were extracted, so its RBL was about 24% heavier than a real one.
     - moderate
     - The cell-segment loads come out of the array script, the benches and the replica together.
     - read_access through control; rows sense_before_se (control) and read_sense_before_se (read_access); the planted fault tests/faults/replica_unloaded.patch, the replica column off the replica RBL, which replica_tracks_bitline catches (read_sense_before_se no longer does, a listed miss on the open list)

Findings of the drawn core's review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Each RBL ran 0.26 um from the WBLB of the column on its left, 5.3 fF of its 13.4 fF of wire, outside the cell's own extraction, so every bench read the bitline light. A read of 1 pulled the neighbour's WBLB down 195 mV at sf, -40 C.
     - serious
     - The read stack is mirrored, so RBL lies between a metal 2 VSS shield at the cell's left edge and its own column's WBL. RBL and WBL narrow to 0.14 um beside their vias, 0.5 um apart, because a read of 1 then pulls the column's own WBL down instead, 136 mV at tt with 0.26 um lines.
     - rows rbl_tiled_mismatch and wbl_tiled_mismatch in signoff/array16x16.toml (the core's RBL7 and WBL7 against 16 tiled extracted cells, at most 5%); write_bitlines_held in the control bench; read_access and control on the redrawn cell
   * - 30
     - The replica column, its dummy row and dummy column existed only in spice/replica.spice, and a dummy row or replica column tiled from the cell would sit on the real bitlines or wordlines.
     - serious
     - Two variants drawn by the cell's own script: a dummy-row cell with its bitline vias left out and its pass gates on its own nodes, and a replica-column cell with its gates on VSS. The core holds the dummy row, the replica column and the replica cell, its netlist (spice/array16x16.spice) holds them for LVS, and spice/replica.spice keeps only the replica's precharge, sense and sense enable.
     - signoff/array16x16.toml, DRC and LVS of the core and both variants, with the planted fault tests/faults/dummy_rbl_contact.patch that LVS catches; read_access, control, the model and the macro through the extracted dummy row and replica column; replica_tracks_bitline with its two planted faults
   * - 31
     - The core took its supply through one metal 2 strap past column 15 and 0.375 um edge rails, and every bench had ideal rails.
     - serious
     - Strap columns at both edges, between columns 7 and 8 and before the replica column, full-width edge rails, VDD and VSS pins on the left and bottom edges, and the VSS shield of every column via'd onto every VSS rail. The critical array carries each real cell's rail resistance at the kit's high sheet resistance.
     - the core's LVS; bench/critical_array.spice (scripts/critical_array.tcl), used by read_access, control and the model
   * - 32
     - CLK to the wordline misses the plan's 1.0 ns budget at ss, -40 C, and the open list did not hold it.
     - minor
     - Listed with its figures from the model's corner tables (1.448 ns at ss, 1.227 ns at fs, 1.206 ns at sf).
     - signoff/pending, decode_to_wordline_budget
   * - 33
     - Nothing checked the race between a new registered address and WLEN, and the control bench kept the address fixed.
     - moderate
     - The control bench raises every address bit into the write of row 15 and drops it into a read of row 0 at the end, and a row of the project's own holds the registered address settled before WLEN.
     - row wlen_after_address (control), at least 0.05 ns at every corner
   * - 34
     - The hold_time row's reason put a kit register's launch at 0.12 ns after CLK at ff, while the macro bench's own registers launch 0.231 ns after CLK there.
     - minor
     - The reason states both launches and holds the macro against the earliest one a controller can make.
     - hold_time (port_timing)
   * - 35
     - The control bench wrote no rawfile, so its waveforms could not be read at a review.
     - minor
     - It writes control.raw with the nodes behind its rows.
     - control
   * - 36
     - Hold SNM and the halving current ran at one temperature a corner, and the critical array took 15 cells' gate load as 22.3 fF where 15/16 of 31 fF is 29.1 fF.
     - minor
     - Rows of the project's own run both temperature ends at every corner with the specification's limits, and the gate load is 31 fF times 15/16.
     - rows hold_snm_both_ends and halving_current_both_ends; scripts/critical_array.tcl
   * - 37
     - CI's CPU was summed from each run folder's wall time, which grows with the machine's load.
     - moderate
     - .ci/run runs the whole check under /usr/bin/time -v and prints the kernel's CPU and the largest process. The README records them with the wall time of a whole run on two cores (taskset -c 0,1), whose bar is 100 minutes.
     - README, CI and run times

Findings of the review of the plan for the drawn core and the 32x32
--------------------------------------------------------------------

These three concern the 32x32 macro, which is not built yet and stands on the open list under macro32x32. No test covers them yet, and the column below names the one that will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A whole 32x32 run of the full pattern, about 197 cycles, takes 70 to 80 CPU minutes and 10 to 11 GB, so at tt alone it would push CI on two cores past two hours and leave four corners unchecked.
     - serious
     - CI runs a directed pattern of about 24 cycles at every corner, the full pattern runs outside CI and is recorded, and butwing32's configuration runs with -j 2.
     - not yet: the macro32 rows of signoff/butwing32.toml and the README's two-core wall time, once the 32x32 is built
   * - 39
     - The cell draws its RBL edge to edge, so without a cut groups 1 and 2 share one local RBL of 16 cells, and LVS against four local RBLs fails.
     - serious
     - An end strip between groups 1 and 2 cuts the local RBL, passes the write and global bitlines and carries a supply strap.
     - not yet: the 32x32 core's LVS, once it is drawn
   * - 40
     - Minimum-length 0.84 um pfets in 66 local_sense strips would leak about 5.7 uA at ff, 85 C, 1.98 V, because that bin leaks ten times more than a 0.42/0.15 device.
     - moderate
     - local_sense's pfets take a length of 0.18 um or more.
     - not yet: leakage32, once the 32x32 is built

Findings of the review of the drawn core and periphery
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - SE came 0.65 ns after the data was ready and rose slowly. At ss, -40 C, the far RWL reached 50% 1.526 ns after CLK, RBL 1.789 ns, the column's sense output 2.051 ns, RDONE 2.260 ns and SE 2.697 ns (10 to 90% in 0.81 ns). RDONE was taken from the replica's Q pin, through its own latch and buffer, and sense_enable's last stage, commented for 45 fF, drove about 100 fF. Read access was 1.809 ns where the bitline took 0.27 ns.
     - serious
     - RDONE is taken from the replica's sense output through one inverter in the replica slice, SE is driven by a tapered buffer sized for the measured SE load, and the 0.1 ns margin is set on purpose at ff.
     - rows se_edge (SE 10 to 90% at the far column, at most 0.2 ns) and read_sense_before_se (read_access), read_access_design_target on the open list; the planted fault tests/faults/replica_unloaded.patch; make read-mismatch
   * - 42
     - CLK to the far wordline was one serial chain, 1.526 ns at ss, -40 C against the 1.0 ns budget, because twelve inverters waited out the registered address and its predecode.
     - serious
     - A, WE, RE and D are captured in latches in front of the predecoders, so WLEN follows CLK by two gates, and WEN and REN are driven at a fanout of about four.
     - row wordline_after_clock (control, the decode-to-wordline budget) and row enables_after_predecode; row_decoder driven by control's WLEN; clock_to_q
   * - 43
     - The drawn row driver and column leaves could not be abutted. Sixteen stacked drivers shorted PA0 to PA3 and PB0 to PB3, the core's strap columns put columns 8 to 15 1.8 um off the leaves' pitch, and the replica column had no slice under it.
     - serious
     - wl_driver carries all eight predecoded lines as metal2 tracks and each row takes its two by vias that the assembly script places. A strap slice sits under each strap column and a replica slice under the replica column, and one script assembles the row drivers and the periphery row against the core.
     - DRC and LVS of signoff/assembly16x16.toml; wl_driver's own configuration
   * - 44
     - Lines that only passed through a leaf were not its ports, so the extractions tied WBL and WBLB in rbl_precharge, RBL in write_driver and D in read_sense off as floating nets, and the benches lost their coupling and load.
     - serious
     - Each pass-through line is a port of its leaf and is wired in column_io, and the replica slice loads DRBL past a write driver's footprint as a real RBL is loaded.
     - control (write_bitlines_held), read_access and replica_tracks_bitline on the new leaves; LVS of signoff/assembly16x16.toml
   * - 45
     - The D registers were clocked in reads and idles, a read before any write could raise no SE because the replica cell held its power-up state, two sizing comments gave loads half the measured ones, and the periphery rails were ideal in every bench.
     - moderate
     - The replica cell's read stack is tied on, the sizing comments give the measured loads, and the assembly's rails are drawn for 16 discharges at once and carried in its extraction as capacitance. The D latches are not yet held shut in cycles that cannot write, because port_timing must first search WE and D apart, so the power target stays open.
     - average_power (macro, 0.461 mW at tt) and power_design_target on the open list; read_access, which always reads with the replica cell holding 0; the read row of signoff/assembly16x16.toml on its own extraction, and assembly_rail_resistance on the open list for the rails' resistance

Findings of the review of the plan for the read path, the decode path and the abutting periphery
------------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - With WLEN two gates after CLK, a registered WE, RE or D settles after it. A read of row b right after a write of row a then pulses WEN and WDEN and overwrites b before it is read, and a read followed by a write pulses REN, so SE and Q can move in the write. Registering the predecoded lines fails the same way.
     - serious
     - A, WE, RE and D all take the same early path, through latches that are settled by the edge.
     - control bench: a write of row 15, a read of row 0 holding the inverse, a write after that read; rows control_function, wlen_after_we and wlen_after_address
   * - 47
     - Latches that open at the CLK fall race the access that is ending. At ss the next row's predecoded lines rise while WEN is still above half VDD and WDEN is still on, so row b's NAND3 sees three high inputs while D(a) drives the bitlines.
     - serious
     - The input latches open only once the dummy row's WWL and RWL are below 10% of VDD at the far end, and close at the CLK rise. Setup is measured through the predecoders to the far driver.
     - row latch_open_after_wordlines (control), at least 0.05 ns at every corner; row_decoder on control's WLEN with the address changing at each CLK fall (decoder_function counts glitches)
   * - 48
     - A real write driver in the replica slice holds the replica column's WBLB high against its VSS tie while WDEN is low, about 0.21 mW more at tt and 226 uA at ff in standby.
     - serious
     - The replica slice carries DRBL past a write driver's footprint that has the same RBL wire and no devices on the write lines.
     - the replica slice's LVS inside signoff/assembly16x16.toml (the footprint has no devices, so LVS fails if one is drawn); average_power (macro)
   * - 49
     - CI could not close its two-core bar with the 32x32 as planned. The 16x16 alone took 73.8 minutes on two cores, and a 32x32 assembly needs 9 to 10 GB a run.
     - serious
     - Each new configuration is costed in CPU minutes and memory before it lands, and an assembly's row is one short read from stored states. Time is found in the benches, never by dropping a row or a corner.
     - the two-core clean-clone run of .ci/run with every configuration, recorded in the README with its kernel CPU
   * - 50
     - The assembly could not match row_decoder.spice, with its predecoders and 42 estimated wire resistors, or column_io, which had no strap or replica slice.
     - moderate
     - A row-driver column netlist (17 wl_driver and their predecoder taps, no wire estimates) and a periphery-row netlist with both slices are used by the assembly's LVS and by the benches.
     - LVS of signoff/assembly16x16.toml against spice/row_drivers.spice and spice/periphery_row.spice; row_decoder and the macro bench include the same two netlists
