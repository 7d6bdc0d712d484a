* drift: range A clock over temperature, at the corner's process and supply

.include fixture.inc
.param vdd=3.0 vref=1.2
vsupply vdd_src 0 {vdd}

.save v(CLK)
.control
foreach celsius -20 5 27 55 85
  set temp = $celsius
  tran 50n 110u
  wrdata drift_$celsius v(CLK)
end
.endc
.end
