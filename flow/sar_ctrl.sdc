# SAR controller constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 83.333 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The controls each drive a small inverter in the drivers, the switch or the comparator, and the top level's wire
# estimate of 3 to 8 fF. DOUT, RND and VALID leave the macro, so they get a short route and a few gates.
set controls [get_ports {trk cmp_en ctlp[*] ctln[*] ctlhp ctlhn}]
set results [get_ports {dout[*] rnd valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports cmp]
set_load 0.012 $controls
set_load 0.020 $results

# Comparator decision
# The comparator fires on the rising edge and its latch settles within 2 ns at the slow corner. The falling edge
# captures the decision, so 20 ns leaves half of the half period for a slow, near-metastable decision.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.2 [get_ports cmp]

# Controls and results
# Every output is launched on the falling edge. The array must settle before the next rising edge fires the
# comparator, and DOUT, RND and VALID get the same 20 ns ahead of that edge for the user's capture.
set_output_delay {*}$outside -max 20.0 [concat $controls $results]
set_output_delay {*}$outside -min 0.0 [concat $controls $results]

# Power-down
# PD is asynchronous, and its release is synchronised inside, so it only needs its tree to reach every flip-flop
# within a quarter period. Its removal is not timed.
set_input_delay {*}$outside 0.0 [get_ports pd]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
