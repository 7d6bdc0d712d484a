* freq_a: range A clock, duty, supply current and bias line ripple, then one switch to range B

.include fixture.inc
.param vdd=3.0 vref=1.2
vsupply vdd_src 0 {vdd}

.save v(CLK) i(vsupply) i(vref) v(xdut.pbias) v(xdut.nbias) v(xdut.vth) v(xdut.vtl) v(RANGE)
.control
set num_threads=1

* run range A past the hold-off and four settled periods, then range B for three periods
stop when time = 108u
tran 50n 245u
alter vrange_ctl dc = 1
resume
wrdata freq_a.txt v(CLK) i(vsupply) i(vref) v(xdut.pbias) v(xdut.nbias) v(xdut.vth) v(xdut.vtl) v(RANGE)
.endc
.end
