* Whole-macro bench fixture

.param tclk=83.3333n
.param cdecouple=100n

* Supplies and reference
vdd vdd 0 {vdd}
vref_src vref_ext 0 {vref}
rref vref_ext vref 10
cref vref 0 {cdecouple}

* Input, clock and power-down through their source impedances
rin vin_ext vin 500
vclk clk_ext 0 pulse(0 {vdd} {clk_delay} 1n 1n {tclk/2-1n} {tclk})
rclk clk_ext clk 100
rpd pd_ext pd 100

xadc vdd 0 vref vin clk pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 rnd valid sar_adc

* Output loads on their own supply, so that they stay out of the macro's power
vload vload 0 {vdd}
xload9 d9 0 0 vload vload load9 sky130_fd_sc_hd__inv_1
xload8 d8 0 0 vload vload load8 sky130_fd_sc_hd__inv_1
xload7 d7 0 0 vload vload load7 sky130_fd_sc_hd__inv_1
xload6 d6 0 0 vload vload load6 sky130_fd_sc_hd__inv_1
xload5 d5 0 0 vload vload load5 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vload vload load4 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vload vload load3 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vload vload load2 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vload vload load1 sky130_fd_sc_hd__inv_1
xload0 d0 0 0 vload vload load0 sky130_fd_sc_hd__inv_1
xloadr rnd 0 0 vload vload loadr sky130_fd_sc_hd__inv_1
xloadv valid 0 0 vload vload loadv sky130_fd_sc_hd__inv_1

* Code readout probe, outside the macro
bcode code 0 v = (v(d9) > {vdd/2} ? 512 : 0) + (v(d8) > {vdd/2} ? 256 : 0) + (v(d7) > {vdd/2} ? 128 : 0)
+ + (v(d6) > {vdd/2} ? 64 : 0) + (v(d5) > {vdd/2} ? 32 : 0) + (v(d4) > {vdd/2} ? 16 : 0)
+ + (v(d3) > {vdd/2} ? 8 : 0) + (v(d2) > {vdd/2} ? 4 : 0) + (v(d1) > {vdd/2} ? 2 : 0) + (v(d0) > {vdd/2} ? 1 : 0)
