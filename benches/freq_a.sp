* freq_a: range A clock, duty, supply current and bias line ripple, then one switch to range B

.include fixture.inc
.param vdd=3.0 vref=1.2
.csparam vhalf={vdd/2}
vsupply vdd_src 0 {vdd}

* Take steps of at most 20 ns at the default charge tolerance. A longer step taken as a comparator
* trip begins can let Newton run away in the kit's MOS model (doc/cpu_time.rst).
.option chgtol=1e-14
.save v(CLK) i(vsupply) i(vref) v(xdut.pbias) v(xdut.nbias) v(xdut.vth) v(xdut.vtl) v(VDD) v(RANGE)
.save v(xdut.pcasc) v(xdut.ncasc)
.control
set num_threads=1

* run range A in steps of 2 us until both the seventh rising edge and the fifth past the 50 us
* start-up budget are in, the later of which ends the fourth measured period
delete all
stop when time > 80u
tran 50n 400u 0 20n
let now = 80u
while now < 300u
  let edge_a = 0
  let edge_budget = 0
  meas tran edge_a when v(CLK)=vhalf rise=7
  meas tran edge_budget when v(CLK)=vhalf rise=5 td=50u
  if edge_a > 0 and edge_budget > 0
    break
  end
  let now = now + 2u
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  resume
end

* switch to range B at once, within 2 us of that edge
set switch_time = "$&now"
alter vrange_ctl dc = 1

* run until the third CLK edge after the switch, in steps of 5 us: the first ends the cut
* phase, and the first and third bound one whole range B period
while now < 390u
  let fall_b = 0
  let rise_b = 0
  meas tran fall_b when v(CLK)=vhalf fall=2 td=$switch_time
  meas tran rise_b when v(CLK)=vhalf rise=2 td=$switch_time
  if fall_b > 0 or rise_b > 0
    break
  end
  let now = now + 5u
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  resume
end
wrdata freq_a.txt v(CLK) i(vsupply) i(vref) v(xdut.pbias) v(xdut.nbias) v(xdut.vth) v(xdut.vtl) v(VDD) v(RANGE) v(xdut.pcasc) v(xdut.ncasc)
.endc
.end
