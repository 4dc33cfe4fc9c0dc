# Divnotch build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BLOCK_CONFIGS := $(filter-out %.limits.toml signoff/divnotch.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := lna_dac lna_reference lna_input lna_second lna_buffer lna_tilt
LAYOUTS := $(LAYOUT_CELLS:%=build/gds/%.gds)
KLAYOUT ?= klayout

.PHONY: all netlists layout model model-params picture ports plots touchstone records typical test check clean

all: typical

# Python packages of the benches and tests, installed once for each clone
REQUIREMENTS := build/requirements.stamp

$(REQUIREMENTS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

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
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds
	@echo "layout $*"
	@rm -f $@
	@log=$$(PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null 2>&1) \
	    || { echo "$$log"; echo "magic failed on $*"; exit 1; }; \
	    test -s $@ || { echo "$$log"; echo "no GDS for $*"; exit 1; }

# The real-number model's testbench against each corner's committed parameter file
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_SOURCES := model/divnotch_model.sv model/divnotch_model_tb.sv

model: $(MODEL_CORNERS:%=build/model/%.log)

build/model/%.vvp: model/params/%.params $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ -P'divnotch_model_tb.PARAMETERS="$(CURDIR)/$<"' \
	    -P'divnotch_model_tb.TABLE="$(CURDIR)/build/model/$*_table.txt"' $(MODEL_SOURCES)

# Keep the log only after a run that exits 0 and reports its checks
build/model/%.log: build/model/%.vvp
	@echo "model testbench on model/params/$*.params"
	@vvp -n $< > $@.run 2>&1; status=$$?; cat $@.run; \
	    if [ $$status -ne 0 ] || ! grep -q "checks passed" $@.run; then \
	        echo "model testbench failed on model/params/$*.params"; rm -f $@.run; exit 1; \
	    fi
	@mv $@.run $@

# Parameter files of every corner from the model bench's runs, for example
# make model-params RUN=build/signoff/divnotch, or one signoff sim --out folder for each corner
model-params:
	@test -n "$(RUN)" || { echo "make model-params needs RUN, the run folders"; exit 1; }
	$(PYTHON) -m measure.model --corners $(MODEL_CORNERS) --out model/params $(RUN)

picture: doc/core_layout.png

doc/core_layout.png: layout/picture.py $(LAYOUTS)
	$(KLAYOUT) -zz -r layout/picture.py

# Block sizes and port positions of the drawn blocks, into doc/blocks.rst
ports: netlists layout
	$(KLAYOUT) -zz -r layout/ports.py

# Datasheet plots and results tables from the last signoff run of the amplifier
PLOTS_RUN ?= build/signoff/divnotch

plots: picture
	$(PYTHON) doc/plots.py $(PLOTS_RUN)
	$(PYTHON) doc/results.py $(PLOTS_RUN)

# S-parameters of every code at every corner of that run, as build/touchstone/CORNER/divnotch_CORNER_codeN.s2p
touchstone:
	@test -d $(PLOTS_RUN)/spec/rf || { echo "touchstone: $(PLOTS_RUN) holds no rf runs"; exit 1; }
	@rm -rf build/touchstone
	@for folder in $(PLOTS_RUN)/spec/rf/*; do \
	    test -d $$folder || { echo "touchstone: $(PLOTS_RUN)/spec/rf holds no corner folders"; exit 1; }; \
	    corner=$$(basename $$folder); \
	    mkdir -p build/touchstone/$$corner; \
	    for code in $$(seq 0 15); do \
	        cp $$folder/sp_code$$code.s2p build/touchstone/$$corner/divnotch_$${corner}_code$$code.s2p || exit 1; \
	    done; \
	    echo "touchstone: $$corner, codes 0 to 15, into build/touchstone/$$corner"; \
	done

# Long records outside CI: the model over temperature, IIP3 and stress against code, the stress
# bench against time step, and mu and the kick over every pair of tilt and depth codes, into
# doc/records.rst. The stability record takes three cores whatever RECORD_CORES says.
RECORD_CORES ?= 4

records: netlists layout
	$(PYTHON) doc/records_codes.py -j $(RECORD_CORES) --codes 0,5,10,15 twotone tt iip3_dbm
	$(PYTHON) doc/records_codes.py -j $(RECORD_CORES) stress ff_cold vce_max_v
	$(PYTHON) doc/records_step.py -j $(RECORD_CORES)
	$(PYTHON) doc/records_stability.py
	$(PYTHON) doc/records.py -j $(RECORD_CORES)

# Whole amplifier at the typical corner, on the extracted layout
typical: $(REQUIREMENTS) netlists layout
	signoff sim signoff/divnotch.toml rf --corner tt
	signoff sim signoff/divnotch.toml tran --corner tt

test: $(REQUIREMENTS)
	$(PYTHON) -m pytest -v tests

# The drawn blocks' own sign-offs run on one core each beside the amplifier's, whose log is printed
# last so that its verdict ends the output
check: netlists layout model test
	@mkdir -p build/logs
	@pids=""; for config in $(BLOCK_CONFIGS); do \
	    signoff run -j 1 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/divnotch.toml > build/logs/divnotch.log 2>&1; amplifier=$$?; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(BLOCK_CONFIGS) signoff/divnotch.toml; do \
	    echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	test $$failed -eq 0 -a $$amplifier -eq 0

clean:
	rm -rf build
