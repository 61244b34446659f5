* SAR ADC codes at eight stepped DC levels

.include macro.spice

.param clk_delay=17.1667n

* Levels change 50 ns after each sampling instant, so each track phase sees the whole step
vin_src vin_ext 0 pwl(0 0.1 442.2n 0.1 443.2n 1.1 1442.2n 1.1 1443.2n 0.2981 2442.2n 0.2981 2443.2n 0.9027
+ 3442.2n 0.9027 3443.2n 0.4481 4442.2n 0.4481 4443.2n 0.7527 5442.2n 0.7527 5443.2n 0.5971
+ 6442.2n 0.5971 6443.2n 0.6029)

vpd_src pd_ext 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)

.csparam half_supply={vdd/2}
.csparam supply={vdd}
.csparam reference={vref}

* Keep only what the measurements read
.save v(code) v(valid) v(vin_ext)

.control
tran 1n 8.45u 0 10n

* Read each level at its sampling instant and each code as VALID falls
let index = 0
while index < 8
  let sample_time = 392.2e-9 + index*1e-6
  let falls = index + 1
  meas tran level_value find v(vin_ext) at=$&sample_time
  meas tran code_value find v(code) when v(valid)=$&half_supply fall=$&falls
  echo "level_$&index = $&level_value"
  echo "code_$&index = $&code_value"
  let index = index + 1
end
.endc

.end
