* SAR ADC sixteen conversions of a 1 Vpp sine

.include macro.spice

.param clk_delay=17.1667n

* Three cycles in sixteen samples at 1 MS/s
vin_src vin_ext 0 sin(0.6 0.5 187.5k 0 0 20)

vpd_src pd_ext 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)

.csparam half_supply={vdd/2}
.csparam reference={vref}
.csparam decoupling={cdecouple}

* Keep only what the measurements read
.save v(code) v(valid) v(rnd) v(xadc.top) v(xadc.vcm) v(vref) i(vdd) i(vref_src)

.control
tran 1n 16.4u 0 10n

* Supply currents over the sixteen conversions, and the droop of the reference decoupling
meas tran ivdd avg i(vdd) from=350.5n to=16350.5n
meas tran ivref avg i(vref_src) from=350.5n to=16350.5n
meas tran vref_start find v(vref) at=350.5n
meas tran vref_end find v(vref) at=16350.5n
echo "power_span_s = 16e-6"
echo "decoupling_f = $&decoupling"

* Read each code and random bit as VALID falls, and the residue before each random decision
let index = 0
while index < 16
  let falls = index + 1
  let decision_time = 1266.5e-9 + index*1e-6
  meas tran code_value find v(code) when v(valid)=$&half_supply fall=$&falls
  meas tran bit_value find v(rnd) when v(valid)=$&half_supply fall=$&falls
  meas tran top_value find v(xadc.top) at=$&decision_time
  meas tran vcm_value find v(xadc.vcm) at=$&decision_time
  let residue = 1024*(top_value - vcm_value)/reference
  echo "code_$&index = $&code_value"
  echo "rnd_$&index = $&bit_value"
  echo "residue_$&index = $&residue"
  let index = index + 1
end
.endc

.end
