* SAR ADC codes at eight stepped DC levels

.include macro_cosim.spice

.param clk_delay=17.1667n

* Levels change 50 ns after each sampling instant, so each track phase sees the whole step
vin_src vin_ext 0 pwl(0 0.1 442.2n 0.1 443.2n 1.1 1442.2n 1.1 1443.2n 0.2981 2442.2n 0.2981 2443.2n 0.9027
+ 3442.2n 0.9027 3443.2n 0.4481 4442.2n 0.4481 4443.2n 0.7527 5442.2n 0.7527 5443.2n 0.5971
+ 6442.2n 0.5971 6443.2n 0.6029)

vpd_src pd_ext 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)

.csparam half_supply={vdd/2}
.csparam reference={vref}
.csparam clock_period={tclk}
.csparam clock_start={clk_delay}

* Keep only what the measurements read
.save v(code) v(valid) v(vin_ext) v(xadc.top) v(xadc.vcm) v(xadc.cmp) v(xadc.trk)

.control
tran 1n 8.45u 0 10n

* Read each level as the switch opens and each code as VALID falls
let index = 0
while index < 8
  let falls = index + 1
  meas tran open_time when v(xadc.trk)=$&half_supply fall=$&falls
  meas tran level_value find v(vin_ext) at=$&open_time
  meas tran code_value find v(code) when v(valid)=$&half_supply fall=$&falls
  echo "level_$&index = $&level_value"
  echo "code_$&index = $&code_value"

  * Read the residue just before each decision edge and the decision held after it
  let edge_time = clock_start + ceil((open_time - clock_start)/clock_period)*clock_period
  let step = 0
  while step < 11
    let before = edge_time - 0.5e-9
    let after = edge_time + 20e-9
    meas tran top_value find v(xadc.top) at=$&before
    meas tran vcm_value find v(xadc.vcm) at=$&before
    meas tran decision_value find v(xadc.cmp) at=$&after
    let residue = 1024*(top_value - vcm_value)/reference
    let decision = decision_value gt half_supply
    echo residue_{$&index}_{$&step} = $&residue
    echo decision_{$&index}_{$&step} = $&decision
    let edge_time = edge_time + clock_period
    let step = step + 1
  end
  let index = index + 1
end
.endc

.end
