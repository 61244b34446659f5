* SAR ADC power-down current

.include macro.spice

* Clock stopped low for the whole run
.param clk_delay=1
.param vin=1.2

vin_src vin_ext 0 {vin}
vpd_src pd_ext 0 {vdd}

* Keep only what the measurements read
.save v(vref) i(vdd) i(vref_src)

.tran 1n 1.2u 0 10n

* Supply currents after 1 us, with the charge drawn from the reference decoupling
.meas tran ivdd avg i(vdd) from=1u to=1.2u
.meas tran ivref avg i(vref_src) from=1u to=1.2u
.meas tran vref_start find v(vref) at=1u
.meas tran vref_end find v(vref) at=1.2u
.meas tran current_ua param='-1e6*(ivdd + ivref + cdecouple*(vref_end-vref_start)/0.2u)'

.end
