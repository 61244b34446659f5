* SAR ADC sixteen conversions of a 1 Vpp sine

.include macro_cosim.spice

.param clk_delay=17.1667n

* Three cycles in sixteen samples at 1 MS/s
vin_src vin_ext 0 sin(0.6 0.5 187.5k 0 0 20)

vpd_src pd_ext 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)

.csparam half_supply={vdd/2}
.csparam reference={vref}
.csparam clock_period={tclk}
.csparam clock_start={clk_delay}

* Keep only what the measurements read
.save v(code) v(valid) v(rnd) v(xadc.top) v(xadc.vcm) v(xadc.cmp) v(xadc.trk)

.control
tran 1n 16.4u 0 10n

* Read each code and random bit as VALID falls
let index = 0
while index < 16
  let falls = index + 1
  meas tran code_value find v(code) when v(valid)=$&half_supply fall=$&falls
  meas tran bit_value find v(rnd) when v(valid)=$&half_supply fall=$&falls
  let bit = bit_value gt half_supply
  echo "code_$&index = $&code_value"
  echo "rnd_$&index = $&bit"

  * Find the first decision edge after the switch opens
  meas tran open_time when v(xadc.trk)=$&half_supply fall=$&falls
  let edge_time = clock_start + ceil((open_time - clock_start)/clock_period)*clock_period

  * Read the residue just before each of the eleven edges and the decision held after it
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
