XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/butwing.toml
# At most six runs at once: five macro runs of about 3.5 GB each and one more run fit in 24 GB,
# where eight at once were seen to reach the kernel's out-of-memory killer.
JOBS ?= $(shell nproc | awk '{print ($$1 < 6) ? $$1 : 6}')
PYTHON_EXE ?= python3

.PHONY: all netlists layout pictures plots generated tests macro signoff test crossings read-mismatch model-tables clean bist-flow bist-corners

all: netlists layout generated

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

CELLS := bitcell8t bitcell8t_dummy bitcell8t_replica bitcell8t_replica_cell

LEAVES := wl_driver rbl_precharge write_driver read_sense strap_slice replica_slice

layout: $(patsubst %,build/layout/%.gds,$(CELLS) $(LEAVES)) build/layout/array16x16.gds build/layout/assembly16x16.gds

build/layout/bitcell8t_dummy.gds build/layout/bitcell8t_replica.gds build/layout/bitcell8t_replica_cell.gds: layout/bitcell8t.tcl
build/layout/array16x16.gds: $(patsubst %,build/layout/%.gds,$(CELLS))
build/layout/replica_slice.gds: build/layout/read_sense.gds build/layout/rbl_precharge.gds
build/layout/assembly16x16.gds: build/layout/array16x16.gds $(patsubst %,build/layout/%.gds,$(LEAVES))

# Magic exits 0 even when the script stops on an error, so the old layout is removed first and
# the new one must exist afterwards.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@ build/layout/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "$@ was not written"; exit 1; }

# layout plots, committed in doc/
pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bitcell8t.gds doc/bitcell8t.png 600
	$(PYTHON_EXE) scripts/layout_png.py build/layout/array16x16.gds doc/array16x16.png 800
	$(PYTHON_EXE) scripts/layout_png.py build/layout/assembly16x16.gds doc/assembly16x16.png 600
	for leaf in $(LEAVES); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$leaf.gds doc/$$leaf.png 500 || exit 1; done

# Datasheet plots from the run folders of a whole `signoff run signoff/butwing.toml` (RUN), outside CI.
# matplotlib goes into a virtual environment of its own under build/.
RUN ?= build/signoff/butwing
RUN_NAME ?= $(RUN)
plots: build/venv/bin/python
	tclsh scripts/datasheet_curves.tcl $(RUN) build/plots
	build/venv/bin/python scripts/datasheet_plots.py build/plots doc "$(RUN_NAME)"

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

# The generated netlists and decks are committed; they must equal what their scripts write now.
generated:
	@rm -rf build/generated && mkdir -p build/generated
	@mkdir -p build/generated/tests && cp -r spice bench build/generated/ && cp -r tests/cases build/generated/tests/
	tclsh scripts/array16x16.tcl
	tclsh scripts/leakage_bench.tcl
	tclsh scripts/macro_bench.tcl
	tclsh scripts/write_flip_bench.tcl
	tclsh scripts/row_decoder_bench.tcl
	tclsh scripts/array_leakage_bench.tcl
	tclsh scripts/critical_array.tcl
	tclsh scripts/assembly_bench.tcl
	@for file in spice/array16x16.spice spice/states/*.ic bench/leakage.sp bench/macro.sp bench/write_flip.sp bench/row_decoder.sp \
	    bench/array_leakage.sp bench/critical_array.spice bench/critical_states.ic bench/assembly_read.sp \
	    tests/cases/leakage_no_state.sp tests/cases/write_flip_stuck.sp tests/cases/array_leakage_no_state.sp; do \
	  cmp -s $$file build/generated/$$file || { echo "$$file differs from what its script writes now"; exit 1; }; \
	done

tests:
	tclsh tests/all.tcl

# the macro's main bench at the typical corner
macro: all
	signoff sim $(CONFIG) macro --corner tt -j $(JOBS)

# Outside CI: the block benches at the fast corner's crossings with the other ends of the ranges.
# Slow and cold is the ss corner itself. Figures go to doc/crossings.md.
CROSSING_BENCHES := macro leakage sram6t control
CROSSING_POINTS := hot_low/vdd=1.62/temp=85 cold_high/vdd=1.98/temp=-40

crossings: all
	@status=0; for point in $(CROSSING_POINTS); do \
	  name=$${point%%/*}; vdd=$$(echo $$point | cut -d/ -f2); temp=$$(echo $$point | cut -d/ -f3); \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "signoff sim $(CONFIG) $$bench --corner ff --at $$vdd --at $$temp"; \
	    signoff sim $(CONFIG) $$bench --corner ff --at $$vdd --at $$temp -j 2 --out build/crossings/$$bench.$$name || status=1; \
	  done; \
	done; exit $$status

# Outside CI: read_access with 40 fixed-seed mismatch samples at every corner, 41 runs a corner with
# the nominal one, at one temperature end, because both ends would take about 500 CPU minutes. Every
# corner runs at 85 C. ss and sf have their smaller nominal SE margin there; at tt, ff and fs the two
# ends' nominal margins lie within 4% of each other, and a run at -40 C takes 2.5 to 3 times as long.
MISMATCH_POINTS := tt/85 ss/85 ff/85 sf/85 fs/85

read-mismatch: all
	@mkdir -p build/read_mismatch
	@for point in $(MISMATCH_POINTS); do \
	  corner=$${point%%/*}; temp=$${point#*/}; \
	  echo "signoff sim $(CONFIG) read_access --corner $$corner --samples 40 --at temp=$$temp"; \
	  signoff sim $(CONFIG) read_access --corner $$corner --samples 40 --at temp=$$temp -j 1 --out build/read_mismatch/$$corner \
	    > build/read_mismatch/$$corner.log 2>&1 & \
	done; wait
	tclsh scripts/read_mismatch.tcl build/read_mismatch 41 $(foreach point,$(MISMATCH_POINTS),$(firstword $(subst /, ,$(point))))

# Outside CI: the timed model's corner tables in model/tables, from the model bench at each corner in
# turn, with the transistors reading both polarities. The March C- testbench reads them. The tables
# come from simulation, so make generated does not compare them.
MODEL_CORNERS := tt ss ff sf fs

model-tables: all
	@for corner in $(MODEL_CORNERS); do \
	  echo "BUTWING_MODEL_POLARITIES=both signoff sim $(CONFIG) model --corner $$corner -j 1"; \
	  BUTWING_MODEL_POLARITIES=both signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model_tables/$$corner || exit 1; \
	  cp build/model_tables/$$corner/spec/model/$$corner/table.txt model/tables/$$corner.txt || exit 1; \
	done

# March C- controller through the stock flow from a clean folder, two threads. The flow's own output goes to
# its log, because signoff would read every "name = number" line in it as a figure. HOME points into the
# build folder because Yosys writes its command history there.
BIST_FLOW := build/bist_flow
BIST_RESULTS := $(BIST_FLOW)/results/sky130hd/march_c/base
BIST_LOGS := $(BIST_FLOW)/logs/sky130hd/march_c/base
BIST_LIBERTY := SLOW_LIB_FILES=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FAST_LIB_FILES=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

bist-flow:
	@rm -rf $(BIST_FLOW) && mkdir -p $(BIST_FLOW)/home
	@HOME=$(CURDIR)/$(BIST_FLOW)/home $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk PROJECT_DIR=$(CURDIR) \
	    WORK_HOME=$(CURDIR)/$(BIST_FLOW) NUM_CORES=2 $(BIST_LIBERTY) route > $(BIST_FLOW)/flow.log 2>&1 \
	  || { tail -n 40 $(BIST_FLOW)/flow.log; echo "the flow failed, see $(BIST_FLOW)/flow.log"; exit 1; }
	@MARCH_C_RESULTS=$(BIST_RESULTS) MARCH_C_LOGS=$(BIST_LOGS) $(BIST_LIBERTY) \
	  RCX_RULES=$(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules \
	  HOME=$(CURDIR)/$(BIST_FLOW)/home openroad -exit -no_init -threads 2 flow/figures.tcl > $(BIST_FLOW)/figures.log 2>&1 \
	  || { tail -n 40 $(BIST_FLOW)/figures.log; echo "the figures could not be read, see $(BIST_FLOW)/figures.log"; exit 1; }
	@grep -E '^(route|slow|fast): |^(violations|setup_slack_ns|hold_slack_ns) = ' $(BIST_FLOW)/figures.log

# Outside CI: the March C- testbench against the model at each corner's table. A missing table fails.
BIST_CORNERS := tt ss ff sf fs

bist-corners:
	@mkdir -p build/bist
	@status=0; for corner in $(BIST_CORNERS); do \
	  log=build/bist/march_$$corner.log; \
	  tclsh scripts/bist_sim.tcl march model/tables/$$corner.txt > $$log 2>&1 || status=1; \
	  grep -q '^failures = 0$$' $$log || status=1; \
	  echo "$$corner: $$(grep -E '^failures = |WRONG|^bist_sim:' $$log | tr '\n' ' ')"; \
	done; exit $$status

signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/bitcell8t.toml -j $(JOBS)
	signoff run signoff/array16x16.toml -j $(JOBS)
	signoff run signoff/wl_driver.toml -j $(JOBS)
	signoff run signoff/rbl_precharge.toml -j $(JOBS)
	signoff run signoff/write_driver.toml -j $(JOBS)
	signoff run signoff/read_sense.toml -j $(JOBS)
	signoff run signoff/assembly16x16.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

test: all tests signoff

clean:
	rm -rf build
