* SAR ADC four conversions at typical

.include macro.spice

.param clk_delay=17.1667n
.param vin=0.45

vin_src vin_ext 0 {vin}
vpd_src pd_ext 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)

.csparam half_supply={vdd/2}
.csparam decoupling={cdecouple}

* Keep only what the measurements read
.save v(code) v(valid) v(rnd) v(vref) i(vdd) i(vref_src)

.control
tran 1n 4.4u 0 10n

* Supply currents over the last three conversions, and the droop of the reference decoupling
meas tran ivdd avg i(vdd) from=1350.5n to=4350.5n
meas tran ivref avg i(vref_src) from=1350.5n to=4350.5n
meas tran vref_start find v(vref) at=1350.5n
meas tran vref_end find v(vref) at=4350.5n
echo "power_span_s = 3e-6"
echo "decoupling_f = $&decoupling"

* Print each code and random bit
let index = 0
while index < 4
  let falls = index + 1
  meas tran code_value find v(code) when v(valid)=$&half_supply fall=$&falls
  meas tran bit_value find v(rnd) when v(valid)=$&half_supply fall=$&falls
  let bit = bit_value gt half_supply
  echo "code_$&index = $&code_value"
  echo "rnd_$&index = $&bit"
  let index = index + 1
end
.endc

.end
