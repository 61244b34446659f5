Comparator kickback on the top plate and VCM

.param top_start=0.6 late_enable=0

* Supplies, reference and controls
vdd vdd 0 {vdd}
vref_source vref_ext 0 {vref}
rref vref_ext vref 10
cref vref 0 100n
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 40.67n 83.33n)
rclk clk_source clk 100
ven en_source 0 pwl(0 {vdd*(1 - late_enable)} 60n {vdd*(1 - late_enable)} 61n {vdd})
ren en_source en 100
vpd pd_source 0 0
rpd pd_source pd 100

* Driver controls held at the reset pattern
vctl_high ctl_high_source 0 {vdd}
rctl_high ctl_high_source ctl_high 100
vctl_low ctl_low_source 0 0
rctl_low ctl_low_source ctl_low 100

* Bottom-plate drivers and C-DAC
xdrivers ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high ctl_high
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_high ctl_low
+ botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 bothp bothn
+ vref vdd 0 sar_drivers
xdac top botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 bothp bothn 0 sar_cdac

* VCM divider, decoupling and clamps
xpd vref vcm top pd vdd 0 sar_pd

* Device under test and its load
xdut top vcm clk en pd out vdd 0 sar_comparator
xload1 out load1 vdd 0 load_inverter
xload2 out load2 vdd 0 load_inverter
xload3 out load3 vdd 0 load_inverter

* Wire estimates of the top level
ctop_wire top 0 30f
cvcm_wire vcm 0 10f
cout_wire out 0 5f

* Kit inverter_1 as the logic input load
.subckt load_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.ic v(top)={top_start} v(xdut.hold)=0 v(xdut.hold_b)={vdd}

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
