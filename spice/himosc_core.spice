* himosc_core

.include himosc_well.spice
.include himosc_comparator_well.spice

.subckt himosc_core vcap vth vtl S R q qb pbias pcasc nbias ncasc rng rngb stop stopb VDD VSS

* timing capacitor and its charge legs
xtcap vcap VSS himosc_tcap
xwell vcap VSS himosc_well
xcharge vcap q qb pbias pcasc nbias ncasc rngb stop VDD VSS himosc_charge

* threshold comparators: H resets at V_TH, L sets at V_TL
xcmph vcap vth R pbias pcasc rng rngb stopb tail_h VDD VSS himosc_comparator
xcmpl vtl vcap S pbias pcasc rng rngb stopb tail_l VDD VSS himosc_comparator
xwell_h tail_h VSS himosc_comparator_well
xwell_l tail_l VSS himosc_comparator_well

* wiring estimates inside the core
cw_vcap vcap VSS 40f
.ends
