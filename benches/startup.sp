* startup: 10 us supply ramp with EN tied to VDD, in each range

.include fixture.inc
.param vdd=3.0 vref=1.2 en_delay=-1u
vsupply vdd_src 0 pwl(0 0 10u {vdd})

.save v(CLK) v(VDD) v(xdut.vcap) v(xdut.pbias) v(xdut.vth) v(xdut.vtl)
.control
set num_threads=1
tran 50n 150u
wrdata startup_a.txt v(CLK)
wrdata startup_a_nodes.txt v(CLK) v(VDD) v(xdut.vcap) v(xdut.pbias) v(xdut.vth) v(xdut.vtl)
alter vrange_ctl dc = 1
tran 50n 360u
wrdata startup_b.txt v(CLK)
.endc
.end
