* startup: 10 us supply ramp with EN tied to VDD, in each range

.include fixture.inc
.param vdd=3.0 vref=1.2 en_delay=-1u
vsupply vdd_src 0 pwl(0 0 10u {vdd})
.csparam vhalf={vdd/2}

* Take steps of at most 20 ns at the default charge tolerance. A longer step taken as a comparator
* trip begins can let Newton run away in the kit's MOS model (doc/cpu_time.rst).
.option chgtol=1e-14
.save v(CLK) v(VDD) v(xdut.vcap) v(xdut.pbias) v(xdut.vth) v(xdut.vtl)
.control
set num_threads=1

* run each range in steps of 5 us to its seventh rising edge: the last two periods give the
* settled period, and the first good edge must come before them
let range_high = 0
while range_high < 2
  alter vrange_ctl dc = $&range_high
  delete all
  stop when time > 60u
  tran 50n 500u 0 20n
  let now = 60u
  while now < 480u
    let edge = 0
    meas tran edge when v(CLK)=vhalf rise=7
    if edge > 0
      break
    end
    let now = now + 5u
    set stop_time = "$&now"
    delete all
    stop when time > $stop_time
    resume
  end
  if range_high = 0
    wrdata startup_a.txt v(CLK)
    wrdata startup_a_nodes.txt v(CLK) v(VDD) v(xdut.vcap) v(xdut.pbias) v(xdut.vth) v(xdut.vtl)
  else
    wrdata startup_b.txt v(CLK)
  end
  let range_high = range_high + 1
end
.endc
.end
