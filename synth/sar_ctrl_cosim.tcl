# Gate netlist of the SAR controller for the event-driven benches

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read the netlist with the kit cells as black boxes
read_liberty -lib $liberty
read_verilog build/logic/sar_ctrl.v
hierarchy -check -top sar_ctrl

# Replace each kit flip-flop by its clocked process
techmap -autoproc -map synth/cosim_flops.v
opt_clean
select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__sdf* t:sky130_fd_sc_hd__edf*

write_verilog -noattr build/cosim/sar_ctrl_cosim.v
