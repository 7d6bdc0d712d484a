* supply: clock at 2.7, 3.0 and 3.3 V in both ranges, one run

.include fixture.inc
.param vdd=3.0 vref=1.2

* battery rail: steps through 1 ohm into 1 uF, a 1 us time constant
vsupply vdd_src 0 dc 3.0
csupply VDD 0 1u

.save v(CLK) v(VDD) v(RANGE)
.control
* start at 3.0 V in range A, then 2.7 and 3.3 V, range B at 3.3, 3.0 and 2.7 V
stop when time = 110u
tran 10n 1200u
meas tran rise1 when v(CLK)=1.5 rise=1 td=50u
meas tran rise3 when v(CLK)=1.5 rise=3 td=50u
let period_a = (rise3 - rise1) / 2
let dwell_a = 5.5 * period_a + 6u
let dwell_b = 4 * 3.3 * period_a + 6u
let now = 110u

alter vsupply dc = 2.7
let now = now + dwell_a
set stop_time = "$&now"
stop when time = $stop_time
resume

alter vsupply dc = 3.3
let now = now + dwell_a
set stop_time = "$&now"
stop when time = $stop_time
resume

alter vrange_ctl dc = 1
let now = now + dwell_b
set stop_time = "$&now"
stop when time = $stop_time
resume

alter vsupply dc = 3.0
let now = now + dwell_b
set stop_time = "$&now"
stop when time = $stop_time
resume

alter vsupply dc = 2.7
let now = now + dwell_b
set stop_time = "$&now"
stop when time = $stop_time
resume
wrdata supply.txt v(CLK) v(VDD) v(RANGE)
.endc
.end
