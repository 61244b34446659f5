* SAR ADC supply power over four conversions of a 1 Vpp sine

.include macro.spice

.param clk_delay=17.1667n

* The sine of the sine_tt bench, from its first sample
vin_src vin_ext 0 sin(0.6 0.5 187.5k 0 0 20)

vpd_src pd_ext 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)

.csparam half_supply={vdd/2}
.csparam decoupling={cdecouple}
.csparam window_start=350.5n
.csparam window_end=4350.5n

* Keep only what the measurements read
.save v(code) v(valid) v(rnd) v(vref) i(vdd) i(vref_src)

.control
tran 1n 4.45u 0 10n

* Supply currents over four whole frames, and the droop of the reference decoupling
meas tran ivdd avg i(vdd) from=$&window_start to=$&window_end
meas tran ivref avg i(vref_src) from=$&window_start to=$&window_end
meas tran vref_start find v(vref) at=$&window_start
meas tran vref_end find v(vref) at=$&window_end
let span = window_end - window_start
echo "power_span_s = $&span"
echo "decoupling_f = $&decoupling"

* Read each code and random bit as VALID falls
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
