Comparator input-referred noise

* Supplies and controls
* Power-down clears the SR latch and the tail until 6 ns, and the clock rises
* at 46.7 ns, so the decision follows a reset as long as every decision of a
* conversion does and finds the tail where such a reset leaves it.
vdd vdd 0 {vdd}
vclk clk_pulse 0 pulse(0 {vdd} 46.17n 1n 1n 40.67n 83.33n)
vhold clk_source clk_pulse 0
rclk clk_source clk 100
ven en_source 0 {vdd}
ren en_source en 100
vpd pd_source 0 pwl(0 0 1n {vdd} 5n {vdd} 6n 0)
rpd pd_source pd 100

* Trip search over trip_range on each side of trip_centre, in trials halvings
* A search alone (search_only=1) stops after the trip point.
.param trip_centre=0 trip_range=0.04 trials=15 search_only=0

* Inputs through the source impedance
* The two 500 ohm sources add about 3% to the noise figure.
vinn inn_source 0 0.6
rinn inn_source inn 500
vinp inp_source 0 dc 0.6001 ac 1
rinp inp_source inp 500

* Device under test and its load
xdut inp inn clk en pd out vdd 0 sar_comparator
xload1 out load1 vdd 0 load_inverter
xload2 out load2 vdd 0 load_inverter
xload3 out load3 vdd 0 load_inverter
cwire out 0 3f

* Hold the integration nodes at the mid-window bias for .noise
* The 1 MH inductors fix the DC level and are open at every frequency that
* counts, so the nodes integrate as they do in a decision. vbias sits at VDD
* during the transient, where the precharge already holds the nodes there.
vbias bias 0 {vdd}
lbiasp xdut.first_p bias 1e6
lbiasn xdut.first_n bias 1e6

* Read the temperature for kT
btemp temperature 0 v=temper
rtemp temperature 0 1k

* Kit inverter_1 as the logic input load
.subckt load_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.csparam vdd={vdd}
.csparam vref={vref}
.csparam trip_centre={trip_centre}
.csparam trip_range={trip_range}
.csparam trials={trials}
.csparam search_only={search_only}
.control
save v(xdut.clk_gated) v(xdut.latch_p) v(xdut.latch_n) v(xdut.first_p) v(xdut.first_n)
let half = vdd/2
let part = vdd/10
let lsb = vref/1024
let window = 0
let mid_level = 0
let mid_slope = 0
let node_cap = 0
let kt = 0

* Find the trip point
* A drawn comparator has some offset from its wiring, and 0.1 mV from a wrong
* trip point would time a decision far faster than the one that the last
* decisions of a conversion make. By default halve +-40 mV, about seven sigma
* of offset with mismatch, 15 times, down to 2.4 uV, and read each decision
* from the latch outputs 20 ns after the clock edge, about three times as long
* as a decision 1 uV from the trip point takes at ss_cold. A trial that
* has still not decided lies within a fraction of a microvolt of the trip point
* and counts as low. Only a run that stopped short marks the search failed,
* since a failed measure keeps the value it had, and a comparator that never
* decides drives the search to the top of its range.
let low = trip_centre - trip_range
let high = trip_centre + trip_range
let failed = 0
let step = 0
while step < trials
  let trial = 0.6 + (low + high)/2
  alter vinp dc = $&trial
  tran 0.01n 67n 0 0.05n
  let outcome = -2*vdd
  let gap = v(xdut.latch_p) - v(xdut.latch_n)
  meas tran outcome find gap at=66.67n > /dev/null
  if outcome < -1.5*vdd
    let failed = 1
  end
  if outcome > half
    let high = (low + high)/2
  else
    let low = (low + high)/2
  end
  destroy all
  let step = step + 1
end
let trip = (low + high)/2
let trip_mv = trip*1e3
let edge_distance = trip_range - abs(trip - trip_centre)
if (failed > 0) | (edge_distance < 1e-4)
  echo "the trip-point search failed or ran out of its range at $&trip_mv mV"
  quit
end
echo "trip_mv = $&trip_mv"

* Stop here in a search alone
if search_only > 0
  quit
end

* Find the integration window
* The window runs from the gated clock at half VDD to the moment the latch
* outputs part by a tenth of VDD, with 0.1 mV over the trip point, about the
* noise itself. The measures write to /dev/null, so that only the figures below
* are printed.
let above = 0.6 + trip + 1e-4
alter vinp dc = $&above
tran 0.01n 67n 0 0.05n
let split = v(xdut.latch_p) - v(xdut.latch_n)
meas tran start when v(xdut.clk_gated)=$&half rise=1 > /dev/null
meas tran stop when split=$&part rise=1 > /dev/null
let const.window = stop - start
let middle = start + const.window/2
let early = start + const.window/4
let late = start + 3*const.window/4
meas tran mid_level find v(xdut.first_p) at=$&middle > /dev/null
meas tran early_level find v(xdut.first_p) at=$&early > /dev/null
meas tran late_level find v(xdut.first_p) at=$&late > /dev/null
let const.mid_level = mid_level
let const.mid_slope = (early_level - late_level)/(late - early)

* Bias the first stage at mid-window with the clock high
let atrip = 0.6 + trip
let bias_level = const.mid_level
alter vbias dc = $&bias_level
alter vhold dc = vdd
alter vinp dc = $&atrip
delete all
op
let const.node_cap = -i(vbias)/2/const.mid_slope
let const.kt = boltz*(v(temperature) + 273.15)

* Weight the density by the integration window
* The figure is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The input-referred density
* at the mid-window bias is weighted by the sinc^2 response of an ideal
* integrator over the window. Noise below 1 MHz moves the trip point for a whole
* conversion and acts as offset, so the sum starts there.
noise v(xdut.first_p,xdut.first_n) vinp dec 40 1e6 1e11
setplot noise1
let f = frequency
let x = pi*f*const.window
let y = inoise_spectrum^2*(sin(x)/x)^2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let ym = (y[1,n-1] + y[0,n-2])/2
let total = mean(df*ym)*(n-1)
let noise_mv = sqrt(total)*1e3
let noise_lsb = noise_mv/(const.lsb*1e3)
let window_ns = const.window*1e9
let cap_ff = const.node_cap*1e15
let ktc_mv = sqrt(const.kt/const.node_cap)*1e3
let ktc_ratio = noise_mv/ktc_mv
echo "noise_lsb = $&noise_lsb"
echo "noise_mv = $&noise_mv"
echo "window_ns = $&window_ns"
echo "cap_ff = $&cap_ff"
echo "ktc_ratio = $&ktc_ratio"
.endc
.end
