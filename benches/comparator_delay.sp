comparator delay
.include ../build/netlist/himosc_comparator.spice
.include ../build/netlist/himosc_latch.spice
.include ../spice/himosc_comparator_well.spice

* bias fixture, unit diode and a long low-voltage cascode diode, as in himosc_bias
.subckt bias_fixture pbias pcasc vdd
xunita umid pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunitb pbias pbias umid vdd sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iunit pbias 0 100n
xcasca cmid pcasc vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcascb pcasc pcasc cmid vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
icasc pcasc 0 100n
.ends

* supply each comparator through its own ammeter
vsupply vdd 0 {vdd}
vdd_ha vdd sup_ha 0
vdd_la vdd sup_la 0
vdd_hb vdd sup_hb 0
vdd_lb vdd sup_lb 0

* select the range and run
rrng_a rng_a 0 1k
rrng_b vdd rng_b 1k
rrngb_a vdd rngb_a 1k
rrngb_b rngb_b 0 1k
rstopb vdd stopb 1k

* ramp inp up through the upper threshold
vinn_h thr_h 0 0.7
vramp_ha ramp_ha 0 pwl(0 0.6 1u 0.6 4.175u 0.8 14u 0.8)
vramp_hb ramp_hb 0 pwl(0 0.6 1u 0.6 13.5u 0.8 14u 0.8)
rinp_ha ramp_ha inp_ha 10k
rinn_ha thr_h inn_ha 10k
rinp_hb ramp_hb inp_hb 10k
rinn_hb thr_h inn_hb 10k

* ramp inn down through the lower threshold
vinp_l thr_l 0 0.4
vramp_la ramp_la 0 pwl(0 0.5 1u 0.5 4.175u 0.3 14u 0.3)
vramp_lb ramp_lb 0 pwl(0 0.5 1u 0.5 13.5u 0.3 14u 0.3)
rinp_la thr_l inp_la 10k
rinn_la ramp_la inn_la 10k
rinp_lb thr_l inp_lb 10k
rinn_lb ramp_lb inn_lb 10k

* comparators, each on its own bias fixture
xbias_ha pbias_ha pcasc_ha vdd bias_fixture
xbias_la pbias_la pcasc_la vdd bias_fixture
xbias_hb pbias_hb pcasc_hb vdd bias_fixture
xbias_lb pbias_lb pcasc_lb vdd bias_fixture
xcmp_ha inp_ha inn_ha out_ha pbias_ha pcasc_ha rng_a rngb_a stopb tail_ha sup_ha 0 himosc_comparator
xcmp_la inp_la inn_la out_la pbias_la pcasc_la rng_a rngb_a stopb tail_la sup_la 0 himosc_comparator
xcmp_hb inp_hb inn_hb out_hb pbias_hb pcasc_hb rng_b rngb_b stopb tail_hb sup_hb 0 himosc_comparator
xcmp_lb inp_lb inn_lb out_lb pbias_lb pcasc_lb rng_b rngb_b stopb tail_lb sup_lb 0 himosc_comparator

* the input pair's well junction, an estimate that neither the models nor the extraction hold
xwell_ha tail_ha 0 himosc_comparator_well
xwell_la tail_la 0 himosc_comparator_well
xwell_hb tail_hb 0 himosc_comparator_well
xwell_lb tail_lb 0 himosc_comparator_well

* Set the H latches and reset the L latches at the operating point, then release them, so that
* each comparator drives a latch in the state it meets in the loop. With S and R both low from the
* start the latches were bistable, and the operating point at ss_cold needed the transient fallback.
vset_h set_h 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
vreset_l reset_l 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)

* load H with a latch R input and L with an S input
xlat_ha set_h out_ha 0 0 q_ha qb_ha clk_ha vdd 0 himosc_latch
xlat_la out_la reset_l 0 0 q_la qb_la clk_la vdd 0 himosc_latch
xlat_hb set_h out_hb 0 0 q_hb qb_hb clk_hb vdd 0 himosc_latch
xlat_lb out_lb reset_l 0 0 q_lb qb_lb clk_lb vdd 0 himosc_latch
cq_ha q_ha 0 30f
cqb_ha qb_ha 0 30f
cclk_ha clk_ha 0 50f
cq_la q_la 0 30f
cqb_la qb_la 0 30f
cclk_la clk_la 0 50f
cq_hb q_hb 0 30f
cqb_hb qb_hb 0 30f
cclk_hb clk_hb 0 50f
cq_lb q_lb 0 30f
cqb_lb qb_lb 0 30f
cclk_lb clk_lb 0 50f

.control
set num_threads=1
save v(vdd) v(inp_ha) v(inn_ha) v(inp_la) v(inn_la) v(inp_hb) v(inn_hb) v(inp_lb) v(inn_lb)
save v(out_ha) v(out_la) v(out_hb) v(out_lb)
save vdd_ha#branch vdd_la#branch vdd_hb#branch vdd_lb#branch
tran 1n 14u 0 10n

* find the input and output crossings
let half = v(vdd)[0] / 2
let diff_ha = v(inp_ha) - v(inn_ha)
let diff_la = v(inp_la) - v(inn_la)
let diff_hb = v(inp_hb) - v(inn_hb)
let diff_lb = v(inp_lb) - v(inn_lb)
meas tran tin_ha when diff_ha=0 rise=1
meas tran tin_la when diff_la=0 rise=1
meas tran tin_hb when diff_hb=0 rise=1
meas tran tin_lb when diff_lb=0 rise=1
meas tran tout_ha when v(out_ha)=$&half rise=1
meas tran tout_la when v(out_la)=$&half rise=1
meas tran tout_hb when v(out_hb)=$&half rise=1
meas tran tout_lb when v(out_lb)=$&half rise=1

* delays and range ratio
let td_h_a_ns = (tout_ha - tin_ha) * 1e9
let td_l_a_ns = (tout_la - tin_la) * 1e9
let td_h_b_ns = (tout_hb - tin_hb) * 1e9
let td_l_b_ns = (tout_lb - tin_lb) * 1e9
let ratio_h_ba = td_h_b_ns / td_h_a_ns
let ratio_l_ba = td_l_b_ns / td_l_a_ns
print td_h_a_ns td_l_a_ns td_h_b_ns td_l_b_ns ratio_h_ba ratio_l_ba

* supply current with the output low and high
meas tran ilow_a avg vdd_ha#branch from=0.5u to=0.9u
meas tran ilow_b avg vdd_hb#branch from=0.5u to=0.9u
meas tran ihigh_a avg vdd_ha#branch from=13u to=13.9u
meas tran ihigh_b avg vdd_hb#branch from=13.6u to=13.9u
let idd_a_na = ilow_a * 1e9
let idd_b_na = ilow_b * 1e9
let idd_a_high_na = ihigh_a * 1e9
let idd_b_high_na = ihigh_b * 1e9
print idd_a_na idd_b_na idd_a_high_na idd_b_high_na
.endc
.end
