* freq_a: range A clock, duty and supply current

.include fixture.inc
.param vdd=3.0 vref=1.2
vsupply vdd_src 0 {vdd}

.save v(CLK) i(vsupply) i(vref)
.control
tran 10n 125u
wrdata freq_a.txt v(CLK) i(vsupply) i(vref)
.endc
.end
