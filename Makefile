# Divnotch build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# The amplifier's own configuration goes last, so that its verdict ends the log
CONFIGS := $(filter-out %.limits.toml signoff/divnotch.toml,$(wildcard signoff/*.toml)) signoff/divnotch.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := lna_dac lna_reference lna_input lna_second lna_buffer
LAYOUTS := $(LAYOUT_CELLS:%=build/gds/%.gds)
KLAYOUT ?= klayout

.PHONY: all netlists layout model picture plots records typical test check clean

all: typical

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch >/dev/null
	@grep -q "^\.subckt $* " $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# One Magic session per cell, because generated devices live only in the session that made them.
# Magic exits 0 after an error in a sourced script, so a missing GDS counts as a failure too.
build/gds/%.gds: layout/core.tcl
	@mkdir -p build/gds
	@echo "layout $*"
	@rm -f $@
	@log=$$(PDK_ROOT=$(PDK_ROOT) CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null 2>&1) \
	    || { echo "$$log"; echo "magic failed on $*"; exit 1; }; \
	    test -s $@ || { echo "$$log"; echo "no GDS for $*"; exit 1; }

# The real-number model and its testbench, compiled once to catch errors before the benches run it
model: build/model/divnotch_model.vvp

build/model/divnotch_model.vvp: model/divnotch_model.sv model/divnotch_model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

picture: doc/core_layout.png

doc/core_layout.png: layout/picture.py $(LAYOUTS)
	$(KLAYOUT) -zz -r layout/picture.py

# Datasheet plots and results table from the last signoff run of the amplifier
PLOTS_RUN ?= build/signoff/divnotch

plots: picture
	$(PYTHON) doc/plots.py $(PLOTS_RUN)
	$(PYTHON) doc/results.py $(PLOTS_RUN)

# Long records outside CI: the model over temperature and IIP3 against code, into doc/records.rst
RECORD_CORES ?= 4

records: netlists layout
	$(PYTHON) doc/records_iip3.py -j $(RECORD_CORES)
	$(PYTHON) doc/records.py -j $(RECORD_CORES)

# Whole amplifier at the typical corner
typical: netlists
	signoff sim signoff/divnotch.toml rf --corner tt
	signoff sim signoff/divnotch.toml tran --corner tt

test:
	$(PYTHON) -m pytest -v tests

check: netlists layout model test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
