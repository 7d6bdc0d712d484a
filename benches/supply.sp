* supply: power-up on a slow supply ramp, then the clock at 2.7, 3.0 and 3.3 V in both ranges

.include fixture.inc
.param vdd=3.0 vref=1.2 en_delay=-1u
.csparam vhalf={vdd/2}

* battery rail: a 1 ms ramp from 0 V to the corner's supply (vramp), then steps through 1 ohm
* into 1 uF, a 1 us time constant (vsupply)
vsupply vdd_base 0 dc {vdd}
vramp vdd_src vdd_base pwl(0 {-vdd} 1m 0)
csupply VDD 0 1u

.save v(CLK) v(VDD) v(RANGE)
.control
set num_threads=1

* power up with EN tied to VDD: take steps of at most 0.15 us through the quiet ramp and run about
* six periods past its end, where the slow-ramp figures take their settled period. The run ends at
* 1.06 ms, before a comparator trip at 1.062 ms at which ngspice once stopped at ss_cold. With
* steps of 0.2 us (and of 0.1 us) it stopped with 'timestep too small' at a trip before its end at
* ss_cold; 0.15 us runs through, which is a setting that runs, not a cure (doc/cpu_time.rst)
tran 0.2u 1.06m 0 0.15u
wrdata supply_ramp.txt v(CLK) v(VDD)

* restart from the stopped circuit at the corner's supply, with EN rising at 2 us
alterparam en_delay=2u
reset
alter @vramp[pwl] = [ 0 0 1 0 ]

* Take steps of at most 20 ns at the default charge tolerance. A longer step taken as a comparator
* trip begins can let Newton run away in the kit's MOS model (doc/cpu_time.rst).
option chgtol=1e-14

* range A from the corner's own supply through 2.7, 3.0 and 3.3 V, then range B at 3.3, 3.0 and 2.7 V
* start once two range A periods past the 50 us start-up budget are in, checked every 2 us
delete all
stop when time > 70u
tran 50n 1400u 0 20n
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
