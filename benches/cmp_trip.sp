Comparator trip point on the top plate and VCM

* The clock starts high and falls at 3.3 ns, and fires the comparator at 45 ns, after a reset as long as
* every decision of a conversion follows, because the tail floats in reset and the trip point depends on
* where it ends. The search runs over trip_range on each side of trip_centre, against VCM.
.param top_start=0.6 late_enable=0 clock_delay=-38.33n
.param trip_centre=0 trip_range=0.08 trials=14

.include top_plate.spice

* Trial charge onto the floating top plate
* A step through 10 fF moves the top plate by about 1/770 of it. Altering the step's height needs no
* reset, which would expand the whole array again at every trial and cost a second each time.
ctrial top trial 10f
vtrial trial 0 pulse(0 0 5n 1n 1n 1 2)

.csparam vdd={vdd}
.csparam vref={vref}
.csparam trip_centre={trip_centre}
.csparam trip_range={trip_range}
.csparam trials={trials}
.csparam top_start={top_start}
.control
save v(top) v(vcm) v(out)
let half = vdd/2
let lsb = vref/1024
let vcm_start = 0

* Find VCM, which the divider's switch pulls below VREF/2
op
let const.vcm_start = v(vcm)
destroy all

* Step heights that span the range, from the top plate's capacitance of about 7.7 pF with a third more
let volts_per_step = 10e-15/7.7e-12
let scale = 1.33/volts_per_step
let first_low = (vcm_start + trip_centre - trip_range - top_start)*scale
let first_high = (vcm_start + trip_centre + trip_range - top_start)*scale

* Halve the range at each trial, reading the first decision 15 ns after its edge
* A decision within a microvolt of the trip point takes about 7 ns at ss_cold. One that has still not
* decided leaves the output low and counts as low. Only a run that stopped short marks the search failed,
* since a failed measure keeps its old value. Every run steps at most 0.1 ns.
let low = first_low
let high = first_high
let failed = 0
let step = 0
while step < trials
  let height = (low + high)/2
  alter @vtrial[pulse] = [ 0 $&height 5n 1n 1n 1 2 ]
  tran 0.02n 61n 0 0.1n
  let decision = -1
  meas tran decision find v(out) at=60n > /dev/null
  if decision < -0.5
    let failed = 1
  end
  if decision > half
    let high = height
  else
    let low = height
  end
  destroy all
  let step = step + 1
end
if (failed > 0) | (low = first_low) | (high = first_high)
  echo "the trip search failed or ran out of its range"
  quit
end

* Run the last trial on each side through the next decision, with the MSB step that follows it
* The low side decides 0 and steps the N half up, the high side decides 1 and steps the P half down,
* as a conversion does. The top plate's move over the step gives the whole capacitance that it sees,
* which a small-signal analysis reads about 10 fF low, because the switch in hold loads a moving top
* plate more. The moves of both inputs before the step are what the decision left on them, and VCM's
* move over the step, against the top plate's, is the step's coupling into VCM at the next decision.
* The trip point is read against VCM's level without the comparator, which the model takes as VCM,
* because the comparator's floating tail moves both inputs in every reset, and VCM stands about 0.9 LSB
* above that level when the comparator fires.
let sides = vector(2)
let sides[0] = low
let sides[1] = high
let index = 0
while index < 2
  let height = sides[index]
  alter @vtrial[pulse] = [ 0 $&height 5n 1n 1n 1 2 ]
  if index = 0
    alter @vctl_n8[pulse] = [ 0 $&vdd 87n 1n 1n 1 2 ]
  else
    alter @vctl_n8[pulse] = [ 0 0 1 1n 1n 1 2 ]
    alter @vctl_p8[pulse] = [ $&vdd 0 87n 1n 1n 1 2 ]
  end
  tran 0.02n 130n 0 0.1n
  meas tran top_first find v(top) at=44.9n > /dev/null
  meas tran top_before find v(top) at=86n > /dev/null
  meas tran top_second find v(top) at=128.2n > /dev/null
  meas tran vcm_first find v(vcm) at=44.9n > /dev/null
  meas tran vcm_before find v(vcm) at=86n > /dev/null
  meas tran vcm_second find v(vcm) at=128.2n > /dev/null
  meas tran decision find v(out) at=60n > /dev/null
  let msb_step = top_second - top_before
  let shift_top = (top_before - top_first)/lsb
  let shift_vcm = (vcm_before - vcm_first)/lsb
  let coupling = (vcm_second - vcm_before)/msb_step
  let trip_residue = (top_first - vcm_start)/lsb
  let vcm_moved = (vcm_first - vcm_start)/lsb
  let outcome = decision gt half
  if outcome ne index
    echo "the last trial on side $&index decided $&outcome"
    quit
  end
  echo "trip_side_{$&index}_lsb = $&trip_residue"
  echo "vcm_moved_{$&index}_lsb = $&vcm_moved"
  echo "msb_step_{$&index}_v = $&msb_step"
  echo "shift_top_{$&index}_lsb = $&shift_top"
  echo "shift_vcm_{$&index}_lsb = $&shift_vcm"
  echo "vcm_coupling_{$&index} = $&coupling"
  destroy all
  let index = index + 1
end
let vcm_v = vcm_start
echo "vcm_v = $&vcm_v"
.endc
.end
