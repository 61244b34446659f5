# SAR ADC build

CELLS := sar_switch sar_cdac sar_drivers sar_comparator sar_pd
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM_FLAGS := -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists layout model demo check test signoff plots clean

all: netlists logic layout model

# Convert four times at tt and print codes, random bits and power
demo: all
	@echo "demo: four conversions of the whole macro at tt in ngspice, about 1.5 minutes of CPU; the table follows"
	signoff sim signoff/sar_adc.toml demo --corner tt
	@SIGNOFF_VDD=1.8 SIGNOFF_VREF=1.2 $(PYTHON) scripts/adc_measure.py demo build/signoff/sar_adc.sim.demo/spec/demo/tt/run.log

# Run the tests, then the sign-off of every configuration, none of which may end in FAIL or ERROR
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config 2>&1 | tee build/signoff.$$name.log; \
		tail -n 1 build/signoff.$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
			|| { echo "sign-off of $$config did not pass"; exit 1; }; \
	done

# Draw the datasheet's plots into doc/ from the last sign-off run, which this does not start
plots:
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/sar_adc --out doc

netlists: $(CELLS:%=build/xschem/%.spice)

# Netlist a leaf schematic
# xschem can exit 0 without writing a netlist, so the output is checked for its subcircuit.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem $(XSCHEM_FLAGS) -o ../build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw the comparator in Magic and write its GDS
# Magic exits 0 after a Tcl error in batch mode, so the output is checked.
layout: build/layout/sar_comparator.gds

build/layout/sar_comparator.gds: layout/sar_comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/sar_comparator.tcl > magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; echo "no GDS written"; exit 1; }

# Build the real-number model with its testbench as one Verilator binary
# The block benches set it at run time through plusargs, so one build serves every corner and sample.
# -O2 runs the entropy record a third faster than the default -Os.
MODEL_SOURCES := model/sar_adc_model.sv model/sar_adc_model_tb.sv rtl/sar_ctrl.sv

model: build/model/sar_adc_model

build/model/sar_adc_model: $(MODEL_SOURCES)
	@rm -rf build/model && mkdir -p build/model
	verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module sar_adc_model_tb \
		-Mdir build/model/obj -o sar_adc_model -MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2" $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/sar_adc_model $@

include logic.mk

clean:
	rm -rf build
