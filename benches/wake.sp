* SAR ADC first conversion after power-down release

.include macro_cosim.spice

.param vin=0.6
.param clk_delay=50.5n
.param lsb={vref/1024}

vin_src vin_ext 0 {vin}

* Release 1 ns before a rising clock edge, after 0.3 us in power-down
vpd_src pd_ext 0 pwl(0 {vdd} 299.5n {vdd} 300.5n 0)

* Keep only what the measurements read
.save v(code) v(valid) v(xadc.vcm)

.tran 1n 2.62u 0 10n

* Read each code as VALID falls, one clock after it loads
.meas tran first_code find v(code) when v(valid)={vdd/2} fall=1
.meas tran second_code find v(code) when v(valid)={vdd/2} fall=2
.meas tran first_code_error_lsb param='abs(first_code-second_code)'

* VCM at the first MSB decision against the same instant one conversion later
.meas tran vcm_first find v(xadc.vcm) at=633.5n
.meas tran vcm_later find v(xadc.vcm) at=1633.5n
.meas tran vcm_error_lsb param='abs(vcm_later-vcm_first)/lsb'

.end
