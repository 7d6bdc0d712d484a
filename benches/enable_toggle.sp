* enable_toggle: EN falls during a high phase and rises again while stopped

.include fixture.inc
.param vdd=3.0 vref=1.2
.csparam vhalf={vdd/2}
vsupply vdd_src 0 {vdd}

* slow the EN steps to a 10 ns edge through the fixture's 10 kohm
cen_edge EN 0 1p

* Take steps of at most 20 ns at the default charge tolerance. A longer step taken as a comparator
* trip begins can let Newton run away in the kit's MOS model (doc/cpu_time.rst).
.option chgtol=1e-14
.save v(CLK) v(EN) v(xdut.stop)
.control
set num_threads=1

* run past the hold-off and four settled periods
delete all
stop when time > 110u
tran 50n 230u 0 20n
meas tran rise_a when v(CLK)=vhalf rise=4
meas tran rise_b when v(CLK)=vhalf rise=6
let period = (rise_b - rise_a) / 2
let half = period / 2

* drop EN 30% into the next high phase
meas tran last_rise when v(CLK)=vhalf rise=last
let target = last_rise + 0.3 * half
while target < 110.2u
  let target = target + period
end
set off_time = "$&target"
delete all
stop when time > $off_time
resume
alter ven_ctl dc = 0

* raise EN again 15 us after the high phase has ended
let target = target + 0.7 * half + 15u
set on_time = "$&target"
delete all
stop when time > $on_time
resume
alter ven_ctl dc = 1
delete all
resume
wrdata enable_toggle.txt v(CLK) v(EN) v(xdut.stop)
.endc
.end
