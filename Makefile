# Divnotch build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists typical test check clean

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

# Whole amplifier at the typical corner
typical: netlists
	signoff sim signoff/divnotch.toml rf --corner tt
	signoff sim signoff/divnotch.toml tran --corner tt

test:
	$(PYTHON) -m pytest -v tests

check: netlists test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
