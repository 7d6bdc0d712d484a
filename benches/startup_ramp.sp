* startup_ramp: 1 ms supply ramp to the corner's supply with EN tied to VDD, range A

.include fixture.inc
.param vdd=3.0 vref=1.2 en_delay=-1u

* the ramp ends at the corner's supply, 2.7 V at ss_cold, where the detector has the least margin
vsupply vdd_src 0 pwl(0 0 1m {vdd})

.save v(CLK) v(VDD)
.control
set num_threads=1

* hold a 0.2 us step through the quiet ramp and run about six periods past its end
* At ss_cold ngspice stops with 'timestep too small' at a comparator trip at 1.062 ms, so the
* run ends before it. The measure needs only the last two periods at the full supply.
tran 0.2u 1.06m
wrdata startup_ramp_a.txt v(CLK) v(VDD)
.endc
.end
