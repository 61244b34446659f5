Comparator offset by binary search
* Each trial runs two decisions at the trial input and reads the second one,
* so the comparator starts from the state that a previous decision leaves.

.param trial=0

* Supplies and controls
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 40.67n 83.33n)
rclk clk_source clk 100
ven en_source 0 {vdd}
ren en_source en 100
vpd pd_source 0 pwl(0 0 1n {vdd} 3n {vdd} 4n 0)
rpd pd_source pd 100

* Inputs through the source impedance
vinn inn_source 0 0.6
rinn inn_source inn 500
vinp inp_source 0 {0.6 + trial}
rinp inp_source inp 500

* Device under test and its load
xdut inp inn clk en pd out vdd 0 sar_comparator
xload1 out load1 vdd 0 load_inverter
xload2 out load2 vdd 0 load_inverter
xload3 out load3 vdd 0 load_inverter
cwire out 0 3f

* Kit inverter_1 as the logic input load
.subckt load_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.csparam vdd={vdd}
.control
save v(out) v(xdut.clk_gated) v(xdut.latch_p) v(xdut.latch_n)
let half = vdd/2
let slowest = 0
let low = -0.05
let high = 0.05

* Halve the interval 16 times, down to 1.5 uV
* The step is capped at 50 ps, because ngspice stopped on a clock edge with a
* "timestep too small" at the default step.
let failed = 0
let step = 0
while step < 16
  let middle = (low + high)/2
  alterparam trial = $&middle
  reset
  tran 0.02n 135n 0 0.05n

  * Mark the search failed if the run stopped short, since a failed measure
  * keeps the value it had
  let decision = -1
  meas tran decision find v(out) at=134n > /dev/null
  if decision < -0.5
    let failed = 1
  end

  * Time the second decision, from the gated clock to the latch output at half
  * VDD, so that the last trials time inputs within microvolts of the trip
  let edge = -1
  let settle = -1
  let either = v(xdut.latch_p) + v(xdut.latch_n)
  meas tran edge when v(xdut.clk_gated)=$&half rise=2 > /dev/null
  meas tran settle when either=$&half rise=2 > /dev/null
  if (edge < 0) | (settle < edge)
    let failed = 1
  end
  let delay = settle - edge
  if delay > slowest
    let slowest = delay
  end

  * Keep the half that holds the trip point
  if decision > half
    let high = middle
  else
    let low = middle
  end
  echo "step $&step trial $&middle decision $&decision"
  let step = step + 1
end

* Print only a complete search inside its range, so that any other one fails
let offset_mv = (low + high)/2*1e3
if failed > 0
  echo "a trial of the offset search stopped short"
else
  if abs(offset_mv) < 49.9
    let decision_ns = slowest*1e9
    echo "offset_mv = $&offset_mv"
    echo "decision_ns = $&decision_ns"
  else
    echo "offset search ran out of its range at $&offset_mv mV"
  end
end
.endc
.end
