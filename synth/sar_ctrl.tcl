# Synthesis of the SAR controller

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/logic/sar_ctrl.v

# Read and elaborate
read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv --top sar_ctrl
hierarchy -check -top sar_ctrl

# Keep the binary state code, since a one-hot code would add flip-flops
synth -top sar_ctrl -flatten -nofsm

# Map to kit cells
dfflibmap -liberty $liberty -dont_use *lpflow*
opt -purge
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Tie constants and separate aliased nets
# The SPICE subcircuit can't join two ports or a port and a constant, so ties
# become conb cells and every remaining alias gets a buffer.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Check and write
check -assert -noinit
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
