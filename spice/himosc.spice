* himosc

.include himosc_core.spice
.include himosc_well.spice
.include himosc_comparator_well.spice

.subckt himosc VREF EN RANGE CLK VDD VSS

* control and reference
xctrl EN RANGE q enb stop stopb rst rng rngb VDD VSS himosc_ctrl
xbias stop stopb pbias pcasc nbias ncasc VDD VSS himosc_bias

* thresholds
xladder VREF vth_tap vtl_tap VSS himosc_ladder
xfth vth_tap vth vth pbias pcasc stop VDD VSS himosc_follower
xftl vtl_tap vtl vtl pbias pcasc stop VDD VSS himosc_follower

* timing loop
xcore vcap vth vtl S R q qb pbias pcasc nbias ncasc rng rngb stop stopb tail_h tail_l VDD VSS himosc_core
xlatch S R enb rst q qb CLK VDD VSS himosc_latch

* n-well junctions of the timing capacitor and the comparator input pairs, which the layout
* extraction does not contain
xwell vcap VSS himosc_well
xwell_h tail_h VSS himosc_comparator_well
xwell_l tail_l VSS himosc_comparator_well

* wiring estimates between blocks
cw_vth_tap vth_tap VSS 10f
cw_vtl_tap vtl_tap VSS 10f
cw_vth vth VSS 30f
cw_vtl vtl VSS 30f
cw_s S VSS 10f
cw_r R VSS 10f
cw_q q VSS 30f
cw_qb qb VSS 30f
cw_clk CLK VSS 20f
cw_enb enb VSS 10f
cw_stop stop VSS 30f
cw_stopb stopb VSS 30f
cw_rst rst VSS 10f
cw_rng rng VSS 40f
cw_rngb rngb VSS 40f
cw_pbias pbias VSS 60f
cw_pcasc pcasc VSS 60f
cw_nbias nbias VSS 30f
cw_ncasc ncasc VSS 30f
.ends
