Comparator kickback on the top plate and VCM

.param top_start=0.6 late_enable=0 clock_delay=10n

.include top_plate.spice

.csparam vdd={vdd}
.csparam vref={vref}
.control
save v(top) v(vcm) v(out)
let half = vdd/2
let lsb = vref/1024

* Inputs across the range, then one on each side of the trip point
* The top plate starts at each input and floats. Across the range the
* comparator fires on every edge from the tracking state on. The two runs
* beside the trip point start with the held decision at 0 and enable the clock
* only after the tracking edge, so that one outcome toggles the held decision at
* the MSB edge and the other does not.
let inputs = vector(11)
let inputs[0] = 0
let inputs[1] = 0.15
let inputs[2] = 0.3
let inputs[3] = 0.45
let inputs[4] = 0.6
let inputs[5] = 0.75
let inputs[6] = 0.9
let inputs[7] = 1.05
let inputs[8] = 1.2
let inputs[9] = 0.61
let inputs[10] = 0.59
let top_kick = vector(11)*0
let vcm_kick = vector(11)*0
let out_level = vector(11)*0
let failed = 0
let top_peak = vector(11)*0
let vcm_peak = vector(11)*0

* Read both inputs at 92.84 ns and 176.16 ns, just before the MSB and the second
* edge, on the 20 ps grid of the linearized run
let index = 0
while index < 11
  let level = inputs[index]
  alterparam top_start = $&level
  if index > 8
    alterparam late_enable = 1
  end
  reset
  tran 0.02n 180n 0 0.05n
  linearize v(top) v(vcm) v(out)
  if length(v(top)) < 9001
    let const.failed = 1
  end
  let const.top_kick[index] = (v(top)[8808] - v(top)[4642])/const.lsb
  let const.vcm_kick[index] = (v(vcm)[8808] - v(vcm)[4642])/const.lsb
  let const.out_level[index] = v(out)[8750]
  let const.top_peak[index] = maximum(abs(v(top)[4667,4917] - v(top)[4642]))/const.lsb
  let const.vcm_peak[index] = maximum(abs(v(vcm)[4667,4917] - v(vcm)[4642]))/const.lsb
  destroy all
  let index = index + 1
end
setplot const
if failed > 0
  echo "a run stopped short of the second decision"
  quit
end

* Spread of the top-plate kick over the range
let range_kick = top_kick[0,8]
let kickback_lsb = maximum(range_kick) - minimum(range_kick)
let vcm_msb_shift_lsb = maximum(abs(vcm_kick[0,8]))
echo "kickback_lsb = $&kickback_lsb"
echo "vcm_msb_shift_lsb = $&vcm_msb_shift_lsb"

* Peak disturbance in the 5 ns after the MSB edge, which returns before the next
* decision and acts on the decision itself as a common offset
let kick_top_peak_lsb = maximum(top_peak)
let kick_vcm_peak_lsb = maximum(vcm_peak)
echo "kick_top_peak_lsb = $&kick_top_peak_lsb"
echo "kick_vcm_peak_lsb = $&kick_vcm_peak_lsb"

* Residue at the next decision for each outcome, only if the outcomes differ
let resid_top_1_lsb = top_kick[9]
let resid_top_0_lsb = top_kick[10]
let resid_vcm_1_lsb = vcm_kick[9]
let resid_vcm_0_lsb = vcm_kick[10]
let decision_shift_lsb = abs((resid_top_1_lsb - resid_vcm_1_lsb) - (resid_top_0_lsb - resid_vcm_0_lsb))
if (out_level[9] > half) & (out_level[10] < half)
  echo "resid_top_1_lsb = $&resid_top_1_lsb"
  echo "resid_top_0_lsb = $&resid_top_0_lsb"
  echo "resid_vcm_1_lsb = $&resid_vcm_1_lsb"
  echo "resid_vcm_0_lsb = $&resid_vcm_0_lsb"
  echo "decision_shift_lsb = $&decision_shift_lsb"
else
  echo "the inputs 10 mV on each side of VCM gave the same decision"
end
.endc
.end
