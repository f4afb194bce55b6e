XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG := signoff/butwing.toml
JOBS ?= $(shell nproc)

.PHONY: all netlists generated tests macro signoff test clean

all: netlists generated

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

# The generated netlists and decks are committed; they must equal what their scripts write now.
generated:
	@rm -rf build/generated && mkdir -p build/generated
	@mkdir -p build/generated/tests && cp -r spice bench build/generated/ && cp -r tests/cases build/generated/tests/
	tclsh scripts/array16x16.tcl
	tclsh scripts/leakage_bench.tcl
	tclsh scripts/macro_bench.tcl
	tclsh scripts/write_flip_bench.tcl
	tclsh scripts/row_decoder_bench.tcl
	tclsh scripts/critical_array.tcl
	@for file in spice/array16x16.spice spice/states/*.ic bench/leakage.sp bench/macro.sp bench/write_flip.sp bench/row_decoder.sp bench/critical_array.spice \
	    tests/cases/leakage_no_state.sp tests/cases/write_flip_stuck.sp; do \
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
	signoff run $(CONFIG) -j $(JOBS)

test: all tests signoff

clean:
	rm -rf build
