bias start-up
.include ../build/netlist/himosc_ctrl.spice
.include ../build/netlist/himosc_bias.spice

* one copy of ctrl, bias, load and probe on its own supply
.subckt bias_case vdd vload en vss probe
rrange range vss 10k
rq q vss 10k
xctrl en range q enb stop stopb rst rng rngb vdd vss himosc_ctrl
xbias stop stopb pbias pcasc nbias ncasc vdd vss himosc_bias
xcstop stop vss cap_cmim w=8u l=8u
xcstopb stopb vss cap_cmim w=8u l=8u

* pbias and pcasc load: 22 units
xpu_a pstack pbias vload vload sg13_hv_pmos w=2u l=10u ng=1 m=22 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu_b pmid pbias pstack vload sg13_hv_pmos w=2u l=10u ng=1 m=22 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc vss pcasc pmid vload sg13_hv_pmos w=2u l=2u ng=1 m=22 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp pbias vload cap_cmim w=32u l=32u

* nbias and ncasc load: 6 units
xnu_b nmid nbias nstack vss sg13_hv_nmos w=2u l=10u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu_a nstack nbias vss vss sg13_hv_nmos w=2u l=10u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc vload ncasc nmid vss sg13_hv_nmos w=2u l=2u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcn nbias vss cap_cmim w=18u l=18u

* probe leg: one unit and cascode into the probe source
xprobe_ua prstack pbias vload vload sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprobe_ub prmid pbias prstack vload sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprobe_c probe pcasc prmid vload sg13_hv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stop ties of the loads, as the loaded cells have them
* Every load node sits between two off devices in stop. Without a tie the inner nodes of the stacks near
* vload have no conductance to speak of, and the stopped operating point of case 3 does not converge.
xtp1 pstack stopb vload vload sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp2 pmid stopb vload vload sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp3 prstack stopb vload vload sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp4 prmid stopb vload vload sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn1 nmid stop vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* case 1: 10 us supply ramp, EN tied high
vdd1 vdd1 0 pwl(0 0 1u 0 11u {vdd})
vload1 vload1 0 pwl(0 0 1u 0 11u {vdd})
ren1 en1 vdd1 10k
vprobe1 probe1 0 0
x1 vdd1 vload1 en1 0 probe1 bias_case

* case 2: 1 ms supply ramp, EN tied high
vdd2 vdd2 0 pwl(0 0 1u 0 1001u {vdd})
vload2 vload2 0 pwl(0 0 1u 0 1001u {vdd})
ren2 en2 vdd2 10k
vprobe2 probe2 0 0
x2 vdd2 vload2 en2 0 probe2 bias_case

* case 3: steady supply, EN rises at 20 us through 10 kohm
vdd3 vdd3 0 {vdd}
vload3 vload3 0 {vdd}
ven3 en3_src 0 pulse(0 {vdd} 20u 100n 100n 10 20)
ren3 en3 en3_src 10k
vprobe3 probe3 0 0
x3 vdd3 vload3 en3 0 probe3 bias_case

.save v(vdd1) v(vdd2) v(vdd3) v(en3) i(vprobe1) i(vprobe2) i(vprobe3) i(vdd3)

.control
set num_threads=1
tran 0.2u 1200u 0 1u

* final probe currents
let last = length(time) - 1
let i1 = i(vprobe1)[last]
let i2 = i(vprobe2)[last]
let i3 = i(vprobe3)[last]

* reference times: VDD at 2.7 V, EN at VDD/2
let t1_ref = vecmin(time + (v(vdd1) lt 2.699))
let t2_ref = vecmin(time + (v(vdd2) lt 2.699))
let t3_ref = vecmin(time + (v(en3) lt v(vdd3)[last] / 2))

* last sample outside 10% of the final current
let t1_out = vecmax(time * (abs(i(vprobe1) - i1) gt 0.1 * abs(i1)))
let t2_out = vecmax(time * (abs(i(vprobe2) - i2) gt 0.1 * abs(i2)))
let t3_out = vecmax(time * (abs(i(vprobe3) - i3) gt 0.1 * abs(i3)))
let ready1_us = 1e6 * (t1_out - t1_ref)
let ready2_us = 1e6 * (t2_out - t2_ref)
let ready3_us = 1e6 * (t3_out - t3_ref)
if ready1_us lt 0
  let ready1_us = 0
end
if ready2_us lt 0
  let ready2_us = 0
end
if ready3_us lt 0
  let ready3_us = 0
end
let ready_us = ready1_us
if ready2_us gt ready_us
  let ready_us = ready2_us
end
if ready3_us gt ready_us
  let ready_us = ready3_us
end

* unit ratio, a dead case counting as zero
let final1 = abs(i1) * (abs(i1) ge 1n)
let final2 = abs(i2) * (abs(i2) ge 1n)
let final3 = abs(i3) * (abs(i3) ge 1n)
let final_min = final1
let final_max = final1
if final2 lt final_min
  let final_min = final2
end
if final3 lt final_min
  let final_min = final3
end
if final2 gt final_max
  let final_max = final2
end
if final3 gt final_max
  let final_max = final3
end
let unit_ratio = 0
if final_max gt 0
  let unit_ratio = final_min / final_max
end
let i1_na = 1e9 * i1
let i2_na = 1e9 * i2
let i3_na = 1e9 * i3

* cell supply current of case 3, stopped and running
let stop_window = (time ge 15u) * (time le 19u)
let idd_stop_na = -1e9 * mean(i(vdd3) * stop_window) / mean(stop_window)
let idd_bias_ua = -1e6 * i(vdd3)[last]

print ready_us unit_ratio
print i1_na i2_na i3_na ready1_us ready2_us ready3_us
print idd_bias_ua idd_stop_na
.endc
.end
