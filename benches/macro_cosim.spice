* Whole macro with the controller's gate netlist in d_cosim

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl_cosim.spice
.include fixture.spice

* Hold trtol at 3, which the configuration's xtrtol keeps with the bridges in the deck
.options klu reltol=1e-4 trtol=3 bypass=1

* Time grid over each firing of the comparator
* Each source puts four corners 0.1 ns apart, so ngspice steps at most 0.1 ns for 4 ns after every rising clock
* edge, while the input pair pulls its charge from the top plate and VCM. Without them the decisions of one run
* disagreed about the trip point by up to 0.7 LSB at ss_cold.
vgrid0 grid0 0 pulse(0 1 {clk_delay} 0.1n 0.1n 0.1n {tclk})
vgrid1 grid1 0 pulse(0 1 {clk_delay+0.4n} 0.1n 0.1n 0.1n {tclk})
vgrid2 grid2 0 pulse(0 1 {clk_delay+0.8n} 0.1n 0.1n 0.1n {tclk})
vgrid3 grid3 0 pulse(0 1 {clk_delay+1.2n} 0.1n 0.1n 0.1n {tclk})
vgrid4 grid4 0 pulse(0 1 {clk_delay+1.6n} 0.1n 0.1n 0.1n {tclk})
vgrid5 grid5 0 pulse(0 1 {clk_delay+2.0n} 0.1n 0.1n 0.1n {tclk})
vgrid6 grid6 0 pulse(0 1 {clk_delay+2.4n} 0.1n 0.1n 0.1n {tclk})
vgrid7 grid7 0 pulse(0 1 {clk_delay+2.8n} 0.1n 0.1n 0.1n {tclk})
vgrid8 grid8 0 pulse(0 1 {clk_delay+3.2n} 0.1n 0.1n 0.1n {tclk})
vgrid9 grid9 0 pulse(0 1 {clk_delay+3.6n} 0.1n 0.1n 0.1n {tclk})
