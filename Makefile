# SAR ADC build

CELLS := sar_switch sar_cdac sar_drivers sar_comparator sar_pd
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM_FLAGS := -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

# Name the kit variant when the environment does not, because the kit's xschem set-up reads PDK
ifeq ($(strip $(PDK)),)
PDK := sky130A
endif
export PDK
KIT := $(PDK_ROOT)/$(PDK)

# Remove the target of every recipe that fails
.DELETE_ON_ERROR:

.PHONY: all netlists layout model demo check test signoff plots offset-budget clean kit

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

# Check the kit folder
kit:
	@test -d '$(KIT)' || { echo "no kit folder $(KIT): set PDK_ROOT to the folder of the kits" \
		"and PDK to the kit variant (default sky130A)"; exit 1; }

# Budget the comparator's offset and noise by device at one corner, outside the sign-off
# The samples run costs about 2.5 minutes of CPU and the budget about 8. BUDGET_FLAGS=--schematic
# budgets the schematic in place of the extracted layout.
BUDGET_CORNER ?= tt
BUDGET_FLAGS ?=
BUDGET_OUT ?= build/work/budget_$(BUDGET_CORNER)$(if $(BUDGET_FLAGS),_schematic)

offset-budget: all
	signoff sim signoff/sar_adc.toml cmp_noise --corner $(BUDGET_CORNER) --samples 10 -j 2 --out $(BUDGET_OUT) $(BUDGET_FLAGS)
	$(PYTHON) scripts/offset_budget.py $(BUDGET_OUT)/spec/cmp_noise/$(BUDGET_CORNER) --work $(BUDGET_OUT)/budget \
		--names build/xschem/sar_comparator.spice --mirror inp=inn --mirror set_b=reset_b -j 2

netlists: $(CELLS:%=build/xschem/%.spice)

# Netlist a leaf schematic
# xschem can exit 0 without writing a netlist, and exits 0 after putting a comment that ends in IS MISSING in place
# of a symbol that it cannot find, so the output is checked for both. The rule follows the Makefile as well,
# because these checks decide whether an existing netlist is good.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc Makefile | kit
	@mkdir -p build/xschem $(HOME)/.xschem
	(cd xschem && xschem $(XSCHEM_FLAGS) -o ../build/xschem $*.sch) \
		|| { status=$$?; rm -f $@; \
		echo "xschem exited with status $$status on $*.sch (PDK=$(PDK), PDK_ROOT=$(PDK_ROOT))"; exit 1; }
	@! grep 'IS MISSING' $@ || { echo "$@ names symbols that xschem could not find"; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw the comparator in Magic and write its GDS
# Magic exits 0 after a Tcl error in batch mode and keeps a GDS written before it, so the log and the output
# are checked.
layout: build/layout/sar_comparator.gds

build/layout/sar_comparator.gds: layout/sar_comparator.tcl | kit
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/$(PDK).magicrc \
		../../layout/sar_comparator.tcl > magic.log 2>&1
	@! grep -q '^Error' build/layout/magic.log \
		|| { cat build/layout/magic.log; echo "Magic stopped on an error"; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "no GDS written"; rm -f $@; exit 1; }

# Build the real-number model with its testbench as one Verilator binary
# The block benches set it at run time through plusargs, so one build serves every corner and sample.
# -O3 writes the same entropy record as -O2 with about a tenth less CPU time, and -O2 runs a third faster
# than the default -Os.
MODEL_SOURCES := model/sar_adc_model.sv model/sar_adc_model_tb.sv rtl/sar_ctrl.sv

model: build/model/sar_adc_model

build/model/sar_adc_model: $(MODEL_SOURCES)
	@rm -rf build/model && mkdir -p build/model
	verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module sar_adc_model_tb \
		-Mdir build/model/obj -o sar_adc_model -MAKEFLAGS "OPT_FAST=-O3 OPT_GLOBAL=-O3" $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/sar_adc_model $@

include logic.mk

clean:
	rm -rf build
