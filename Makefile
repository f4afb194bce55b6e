XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/butwing.toml
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: all netlists layout pictures generated tests macro signoff test clean

all: netlists layout generated

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

layout: build/layout/bitcell8t.gds build/layout/array16x16.gds

build/layout/array16x16.gds: build/layout/bitcell8t.gds

# Magic exits 0 even when the script stops on an error, so the old layout is removed first and
# the new one must exist afterwards.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@ build/layout/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "$@ was not written"; exit 1; }

# layout plots, committed in doc/
pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bitcell8t.gds doc/bitcell8t.png 600
	$(PYTHON_EXE) scripts/layout_png.py build/layout/array16x16.gds doc/array16x16.png 800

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
	@for file in spice/array16x16.spice spice/states/*.ic bench/leakage.sp bench/macro.sp bench/write_flip.sp bench/row_decoder.sp \
	    bench/array_leakage.sp bench/critical_array.spice \
	    tests/cases/leakage_no_state.sp tests/cases/write_flip_stuck.sp tests/cases/array_leakage_no_state.sp; do \
	  cmp -s $$file build/generated/$$file || { echo "$$file differs from what its script writes now"; exit 1; }; \
	done

tests:
	tclsh tests/all.tcl

# the macro's main bench at the typical corner
macro: all
	signoff sim $(CONFIG) macro --corner tt -j $(JOBS)

signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/bitcell8t.toml -j $(JOBS)
	signoff run signoff/array16x16.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

test: all tests signoff

clean:
	rm -rf build
