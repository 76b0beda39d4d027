# goukev build, demo and checks
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := csa shaper comparator trimdac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILT := $(NETLISTS) build/kit/sg13g2_stdcell.spice build/cosim/trim_search_short.vvp build/cosim/trim_search_quiet.vvp $(LAYOUTS)
# every sign-off configuration, without the locked limits they include
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all netlist layout pictures demo test check signoff crossed clean
all: $(BUILT)

netlist: $(NETLISTS)

# xschem wants $HOME/.xschem, and many runs started in one second need the undo buffer in memory.
# It exits non-zero after writing a good netlist, so the netlist's closing line is the test.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	@rm -f $@
	-HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@grep -q '^\.end$$' $@ || { echo "xschem wrote no whole netlist for $<"; exit 1; }

layout: $(LAYOUTS)

# Magic exits 0 even when the script stops on an error, and the script writes the GDS last,
# so the GDS itself is the test; the fix-up adds the rhigh layers that Magic leaves out
build/layout/%.gds: layout/%.tcl layout/fixup.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "Magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) layout/fixup.py $@

# layout pictures for the documents, committed
pictures: $(LAYOUTS:build/layout/%.gds=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@ 1400

# run-time copy of the kit's standard-cell netlist for the channel's buffers
build/kit/sg13g2_stdcell.spice: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
	@mkdir -p build/kit
	cp $< $@

# trim search for ngspice's d_cosim (Icarus), with fewer looks than the product's 64 to fit CI:
# 8 looks with a shorter park and settle for the channel bench, and one look for the trim bench,
# whose runs carry no noise
build/cosim/trim_search_short.vvp: rtl/trim_search.sv benches/cosim/trim_search_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Ptrim_search_cosim.LOOKS=8 -Ptrim_search_cosim.PARK_CYCLES=5 -Ptrim_search_cosim.SETTLE_CYCLES=10 -o $@ $^

build/cosim/trim_search_quiet.vvp: rtl/trim_search.sv benches/cosim/trim_search_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Ptrim_search_cosim.LOOKS=1 -o $@ $^

# MAIN JOB: the whole channel at the typical corner, trimmed by its logic, counting a noisy pulse train
demo: $(BUILT)
	signoff sim signoff/goukev.toml channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: $(BUILT)
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; \
	  echo "sign-off wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

check: test signoff

# each block's shortest bench at the crossed corners, outside CI; the table goes in the design notes
crossed: $(BUILT)
	signoff run crossed/crossed.toml
	@cat build/signoff/crossed/spec/table.md

clean:
	rm -rf build
