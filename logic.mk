# Controller logic netlists

PYTHON ?= python3
LOGIC_PORTS := clk pd cmp trk cmp_en ctlp[8:0] ctln[8:0] ctlhp ctlhn dout[9:0] rnd valid vdd vss

.PHONY: logic

logic: build/logic/sar_ctrl.v build/logic/sar_ctrl.spice cosim

# Synthesise to kit cells
# ABC can hang with a private temporary folder, so it gets /tmp.
build/logic/sar_ctrl.v: rtl/sar_ctrl.sv synth/sar_ctrl.tcl | kit
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/sar_ctrl.yosys.log -c synth/sar_ctrl.tcl

# Write the subcircuit in the macro's port order
build/logic/sar_ctrl.spice: build/logic/sar_ctrl.v scripts/logic_spice.py | kit
	$(PYTHON) scripts/logic_spice.py $< -o $@ --ports '$(LOGIC_PORTS)'

# Build the gate netlist as a Verilated library for d_cosim
# vlnggen names its library after the first Verilog file, and refuses to run beside an inputs.h.
KIT_VERILOG := $(KIT)/libs.ref/sky130_fd_sc_hd/verilog
VERILATOR_FLAGS := -Wno-fatal -Wno-lint -Wno-style -DFUNCTIONAL -DUNIT_DELAY= --top-module sar_ctrl

.PHONY: cosim

cosim: build/logic/sar_ctrl_cosim.spice

build/cosim/sar_ctrl_cosim.v: build/logic/sar_ctrl.v synth/sar_ctrl_cosim.tcl synth/cosim_flops.v | kit
	@rm -rf build/cosim && mkdir -p build/cosim
	TMPDIR=/tmp yosys -q -l build/cosim/yosys.log -c synth/sar_ctrl_cosim.tcl

build/cosim/sar_ctrl_cosim.so: build/cosim/sar_ctrl_cosim.v | kit
	cd build/cosim && ngspice -- vlnggen $(VERILATOR_FLAGS) sar_ctrl_cosim.v \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# Wrap the library with bridges, kit buffers and the product's input loads
# The digital outputs drive only the bench's loads, so they leave the bridge with no kit buffer, which
# saved a third of the CPU time of a conversion. The comparator output drives the controller's cells on
# transistors, as it does in the product.
build/logic/sar_ctrl_cosim.spice: build/cosim/sar_ctrl_cosim.so build/logic/sar_ctrl.v scripts/cosim_spice.py \
		scripts/logic_spice.py | kit
	$(PYTHON) scripts/cosim_spice.py build/logic/sar_ctrl.v build/cosim/sar_ctrl_cosim_obj_dir -o $@ \
		--library '$$ROOT/build/cosim/sar_ctrl_cosim.so' --ports '$(LOGIC_PORTS)' --direct 'dout[9:0] rnd valid' \
		--cell-loads cmp

# Run the stock OpenROAD flow into build/flow
# The flow's make follows the RTL and the SDC but not config.mk or post_cts.tcl, so remove build/flow after
# editing those. The logic_flow bench always starts afresh in its own folder.
.PHONY: flow

flow:
	flow/run.sh
