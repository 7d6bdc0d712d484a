* range: both ranges in one run, RANGE switched at set points of a half period

.include fixture.inc
.param vdd=3.0 vref=1.2
.csparam vhalf={vdd/2}
vsupply vdd_src 0 {vdd}

* Take steps of at most 20 ns at the default charge tolerance. A longer step taken as a comparator
* trip begins can let Newton run away in the kit's MOS model (doc/cpu_time.rst).
.option chgtol=1e-14
.save v(CLK) v(RANGE)
.control
set num_threads=1
* run range A in steps of 2 us until both the sixth rising edge and the fourth past the 50 us
* start-up budget are in, the later of which ends the third measured period
delete all
stop when time > 80u
tran 50n 700u 0 20n
let now = 80u
while now < 200u
  let edge = 0
  let edge_budget = 0
  meas tran edge when v(CLK)=vhalf rise=6
  meas tran edge_budget when v(CLK)=vhalf rise=4 td=50u
  if edge > 0 and edge_budget > 0
    break
  end
  let now = now + 2u
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  resume
end
meas tran rise1 when v(CLK)=vhalf rise=1 td=50u
meas tran rise3 when v(CLK)=vhalf rise=3 td=50u
let half_a = (rise3 - rise1) / 4
let half_b = 4 * half_a

* switch six times: range, phase (1 high, 0 low), share of the half period, dwell after
let to_range = vector(6)
let to_range[0] = 1
let to_range[1] = 0
let to_range[2] = 1
let to_range[3] = 0
let to_range[4] = 1
let to_range[5] = 0
let phase = vector(6)
let phase[0] = 1
let phase[1] = 1
let phase[2] = 0
let phase[3] = 0
let phase[4] = 0
let phase[5] = 1
let share = vector(6)
let share[0] = 0.1
let share[1] = 0.5
let share[2] = 0.9
let share[3] = 0.1
let share[4] = 0.5
let share[5] = 0.9
* range B for the cut period and three whole ones, with a margin for the ratio's tolerance
let dwell = vector(6)
let dwell[0] = 34.4 * half_a
let dwell[1] = 25u
let dwell[2] = 60u
let dwell[3] = 25u
let dwell[4] = 60u
let dwell[5] = 25u

let k = 0
while k < 6
  * find the next half period of the wanted phase from the last edges
  meas tran last_rise when v(CLK)=vhalf rise=last
  meas tran last_fall when v(CLK)=vhalf fall=last
  if to_range[k] = 1
    let half = half_a
  else
    let half = half_b
  end
  if last_rise > last_fall
    let high_start = last_rise
    let low_start = last_rise + half
  else
    let low_start = last_fall
    let high_start = last_fall + half
  end
  if phase[k] = 1
    let target = high_start + share[k] * half
  else
    let target = low_start + share[k] * half
  end
  while target < now + 0.2u
    let target = target + 2 * half
  end
  set target_time = "$&target"
  delete all
  stop when time > $target_time
  resume
  if to_range[k] = 1
    alter vrange_ctl dc = 1
  else
    alter vrange_ctl dc = 0
  end
  let now = target + dwell[k]
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  resume
  let k = k + 1
end
wrdata range.txt v(CLK) v(RANGE)
.endc
.end
