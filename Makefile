# SAR ADC build

CELLS := sar_switch sar_cdac sar_drivers sar_comparator sar_pd
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists layout demo check test signoff clean

all: netlists logic layout

# Convert four times at tt and print codes, random bits and power
demo: all
	signoff sim signoff/sar_adc.toml demo --corner tt

# Run the tests, then both sign-off configurations, which must not end in FAIL or ERROR
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p build
	signoff run signoff/sar_comparator.toml 2>&1 | tee build/signoff_comparator.log
	@tail -n 1 build/signoff_comparator.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "comparator sign-off did not pass"; exit 1; }
	signoff run signoff/sar_adc.toml 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "sign-off did not pass"; exit 1; }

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

include logic.mk

clean:
	rm -rf build
