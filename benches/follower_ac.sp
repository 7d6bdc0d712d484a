* follower_ac: loop gain of each threshold follower with its comparator load

.include ../spice/himosc_comparator_well.spice

.param vdd=3.0 vref=1.2
vsupply VDD 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in VREF 1k

* bias fixture: the unit current into a diode-connected PMOS unit, and a weaker diode for the cascode gate
ibias pbias 0 100n
xbias_unit_a unit_mid pbias VDD VDD sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_unit_b pbias pbias unit_mid VDD sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
icasc pcasc 0 100n
xbias_casc_a casc_mid pcasc VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbias_casc_b pcasc pcasc casc_mid VDD sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vrng rng 0 0
vrngb rngb 0 {vdd}
vstopb stopb 0 {vdd}
vcap vcap 0 0.55

* thresholds with each loop opened at fb: DC closed through 1 Gohm, AC driven through 1 F
* A resistor closes the DC loop instead of the usual large inductor, because the inductor's branch
* made gmin and source stepping fail with KLU at ss and -20 C above 2.7 V.
xladder VREF vth_tap vtl_tap 0 himosc_ladder
xfth vth_tap vth fbh pbias pcasc 0 VDD 0 himosc_follower
xftl vtl_tap vtl fbl pbias pcasc 0 VDD 0 himosc_follower
rbreak_h vth fbh 1G
cbreak_h ac_h fbh 1
vac_h ac_h 0 dc 0 ac 1
rbreak_l vtl fbl 1G
cbreak_l ac_l fbl 1
vac_l ac_l 0 dc 0 ac 0

* loads: each comparator input and its wiring
xcmph vcap vth rst pbias pcasc rng rngb stopb tail_h VDD 0 himosc_comparator
xcmpl vtl vcap set pbias pcasc rng rngb stopb tail_l VDD 0 himosc_comparator
xwell_h tail_h 0 himosc_comparator_well
xwell_l tail_l 0 himosc_comparator_well
cw_vth vth 0 30f
cw_vtl vtl 0 30f
cw_rst rst 0 10f
cw_set set 0 10f

.control
set num_threads=1
op
ac dec 40 10 1g
let loop = -v(vth) / v(fbh)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac ugf_th when gain_db=0 fall=1
meas ac phase_th find phase_deg at=ugf_th
let pm_th_deg = 180 + phase_th
print pm_th_deg
alter vac_h ac = 0
alter vac_l ac = 1
ac dec 40 10 1g
let loop = -v(vtl) / v(fbl)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac ugf_tl when gain_db=0 fall=1
meas ac phase_tl find phase_deg at=ugf_tl
let pm_tl_deg = 180 + phase_tl
print pm_tl_deg
.endc
.end
