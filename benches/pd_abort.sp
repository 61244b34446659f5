* SAR ADC power-down raised in the middle of a conversion

.include macro_cosim.spice

.param clk_delay=17.1667n
.param vin=1.1

vin_src vin_ext 0 {vin}

* Release at 100 ns, then raise again in state 5 of the first conversion
vpd_src pd_ext 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0 789.5n 0 790.5n {vdd})

* Keep only what the measurements read
.save v(xadc.top)

.tran 1n 1.2u 0 10n

* Top plate from the abort until it is clamped
.meas tran top_min_v min v(xadc.top) from=780n to=1.2u
.meas tran top_max_v max v(xadc.top) from=780n to=1.2u
.meas tran top_headroom_v param='vdd-top_max_v'
.meas tran top_clamped_v find v(xadc.top) at=1.2u

.end
