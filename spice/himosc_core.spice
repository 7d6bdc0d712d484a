* himosc_core

.subckt himosc_core vcap vth vtl S R q qb pbias pcasc nbias ncasc rng rngb stop stopb tail_h tail_l VDD VSS

* timing capacitor and its charge legs
xtcap vcap VSS himosc_tcap
xcharge vcap q qb pbias pcasc nbias ncasc rngb stop VDD VSS himosc_charge

* threshold comparators: H resets at V_TH, L sets at V_TL
xcmph vcap vth R pbias pcasc rng rngb stopb tail_h VDD VSS himosc_comparator
xcmpl vtl vcap S pbias pcasc rng rngb stopb tail_l VDD VSS himosc_comparator
.ends
