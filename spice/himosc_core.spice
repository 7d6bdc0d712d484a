* himosc_core

.include himosc_well.spice

.subckt himosc_core vcap vth vtl S R q qb pbias pcasc nbias ncasc rng rngb stop stopb VDD VSS

* timing capacitor and its charge legs
xtcap vcap VSS himosc_tcap
xwell vcap VSS himosc_well
xcharge vcap q qb pbias pcasc nbias ncasc rngb stop VDD VSS himosc_charge

* threshold comparators: H resets at V_TH, L sets at V_TL
xcmph vcap vth R pbias pcasc rng rngb stopb VDD VSS himosc_comparator
xcmpl vtl vcap S pbias pcasc rng rngb stopb VDD VSS himosc_comparator

* wiring estimates inside the core
cw_vcap vcap VSS 40f
.ends
