* ratio: range A, then range B, in one short run for the mismatch samples

.include fixture.inc
.param vdd=3.0 vref=1.2
vsupply vdd_src 0 {vdd}

.save v(CLK) v(RANGE)
.control
* settle range A past the start-up budget, then switch to range B for three more periods
stop when time = 110u
tran 50n 290u
alter vrange_ctl dc = 1
resume
wrdata ratio.txt v(CLK) v(RANGE)
.endc
.end
