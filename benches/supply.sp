* supply: clock at 2.7, 3.0 and 3.3 V in both ranges, one run

.include fixture.inc
.param vdd=3.0 vref=1.2

* battery rail from the corner's supply: steps through 1 ohm into 1 uF, a 1 us time constant
.csparam vhalf={vdd/2}
vsupply vdd_src 0 dc {vdd}
csupply VDD 0 1u

.save v(CLK) v(VDD) v(RANGE)
.control
set num_threads=1
* range A from the corner's own supply through 2.7, 3.0 and 3.3 V, then range B at 3.3, 3.0 and 2.7 V
* start once two range A periods past the 50 us start-up budget are in, checked every 2 us
delete all
stop when time > 70u
tran 50n 1400u
let now = 70u
while now < 200u
  let rise3 = 0
  meas tran rise3 when v(CLK)=vhalf rise=3 td=50u
  if rise3 > 0
    break
  end
  let now = now + 2u
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  resume
end
meas tran rise1 when v(CLK)=vhalf rise=1 td=50u
let period_a = (rise3 - rise1) / 2

* dwell for five rising edges in range A and three in range B after each step's settling
let dwell_a = 5.5 * period_a + 6u
let dwell_b = 4 * 3.2 * period_a + 6u

let step = 0
while step < 6
  if step = 0
    alter vsupply dc = 2.7
  end
  if step = 1
    alter vsupply dc = 3.0
  end
  if step = 2
    alter vsupply dc = 3.3
  end
  if step = 3
    alter vrange_ctl dc = 1
  end
  if step = 4
    alter vsupply dc = 3.0
  end
  if step = 5
    alter vsupply dc = 2.7
  end
  if step < 3
    let now = now + dwell_a
  else
    let now = now + dwell_b
  end
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  resume
  let step = step + 1
end
wrdata supply.txt v(CLK) v(VDD) v(RANGE)
.endc
.end
