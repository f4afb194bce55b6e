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
     - not built yet: the layouts are on the pending list
   * - 9
     - The RBL keeper had no gate signal in rbl_precharge, and is needed only when CLK stops high during a read.
     - minor
     - The keeper is a weak long-channel feedback PMOS in read_sense (0.42/1.0). A single-device DC run outside the benches gave 6.3 uA for it against 128 uA of read current at ss, 85 C. How long CLK may stay high is to be stated in the datasheet, which is not written yet.
     - read_access at fs and ss, 85 C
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
     - not built yet: on the pending list with the model and the March C- controller
   * - 3
     - No bench checks that Q holds in write, idle and WE = RE = 1 cycles, so a replica gated by NOT WE alone loses the word after an idle cycle.
     - moderate
     - The macro pattern ends with a read of mixed data, an idle cycle, a WE = RE = 1 write, another idle cycle and a read-back. Any change of Q in a write, idle or WE = RE = 1 cycle counts as an error.
     - macro rows (hold_errors is part of errors)
