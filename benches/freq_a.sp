* freq_a: range A clock, duty, supply current and bias line ripple

.include fixture.inc
.param vdd=3.0 vref=1.2
vsupply vdd_src 0 {vdd}

.save v(CLK) i(vsupply) i(vref) v(xdut.pbias) v(xdut.nbias) v(xdut.vth) v(xdut.vtl)
.control
set num_threads=1
tran 50n 125u
wrdata freq_a.txt v(CLK) i(vsupply) i(vref) v(xdut.pbias) v(xdut.nbias) v(xdut.vth) v(xdut.vtl)
.endc
.end
