# Controller logic netlists

PYTHON ?= python3
LOGIC_PORTS := clk pd cmp trk cmp_en ctlp[8:0] ctln[8:0] ctlhp ctlhn dout[9:0] rnd valid vdd vss

.PHONY: logic

logic: build/logic/sar_ctrl.v build/logic/sar_ctrl.spice

# Synthesise to kit cells
# ABC can hang with a private temporary folder, so it gets /tmp.
build/logic/sar_ctrl.v: rtl/sar_ctrl.sv synth/sar_ctrl.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/sar_ctrl.yosys.log -c synth/sar_ctrl.tcl

# Write the subcircuit in the macro's port order
build/logic/sar_ctrl.spice: build/logic/sar_ctrl.v scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< -o $@ --ports '$(LOGIC_PORTS)'
