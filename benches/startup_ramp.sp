* startup_ramp: 1 ms supply ramp to 2.7 V with EN tied to VDD, range A

.include fixture.inc
.param vdd=3.0 vref=1.2 en_delay=-1u

* the ramp ends at the lowest supply at every corner, so that the detector has the least margin
vsupply vdd_src 0 pwl(0 0 1m 2.7)

.save v(CLK) v(VDD)
.control
set num_threads=1

* hold a 0.2 us step through the quiet ramp and run about 15 periods past its end
tran 0.2u 1.15m
wrdata startup_ramp_a.txt v(CLK) v(VDD)
.endc
.end
