* drift: range A clock over temperature, at the corner's process and supply

.include fixture.inc
.param vdd=3.0 vref=1.2
.csparam vhalf={vdd/2}
vsupply vdd_src 0 {vdd}

* Take steps of at most 20 ns at the default charge tolerance. A longer step taken as a comparator
* trip begins can let Newton run away in the kit's MOS model (doc/cpu_time.rst).
.option chgtol=1e-14
.save v(CLK)
.control
set num_threads=1

* at each temperature, run in steps of 2 us until both the sixth rising edge and the fourth past
* the 50 us start-up budget are in, the later of which ends the third measured period
foreach celsius -20 5 27 55 85
  set temp = $celsius
  delete all
  stop when time > 80u
  tran 50n 300u 0 20n
  let now = 80u
  while now < 280u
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
  wrdata drift_$celsius v(CLK)
end
.endc
.end
