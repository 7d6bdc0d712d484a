core legs
.include ../spice/himosc_core.spice
.include ../build/netlist/himosc_tcap.spice
.include ../build/netlist/himosc_charge.spice
.include ../build/netlist/himosc_comparator.spice

vdd vdd 0 {vdd}

* PMOS bias: 100 nA into a stacked unit and cascode diode, as in charge_legs
XMPB1A pmid pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB1B pbias pbias pmid vdd sg13_hv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2 pcasc pcasc pbias vdd sg13_hv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ipref pcasc 0 100n

* NMOS bias: low-voltage cascode mirror input, 100 nA each branch
inref vdd nbias 100n
XMNB2 nbias ncasc nunit 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB1B nunit nbias nmid 0 sg13_hv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB1A nmid nbias 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
incasc vdd ncasc 100n
XMNB3B ncasc ncasc cmid 0 sg13_hv_nmos w=1u l=7.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB3A cmid ncasc 0 0 sg13_hv_nmos w=1u l=7.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* charging in range A, running, thresholds at their design levels
vq q 0 {vdd}
vqb qb 0 0
vrng rng 0 0
vrngb rngb 0 {vdd}
vstop stop 0 0
vstopb stopb 0 {vdd}
vth vth 0 0.75
vtl vtl 0 0.40

* vcap held by a source inside the window
vhold vcap 0 0.55
xdut vcap vth vtl S R q qb pbias pcasc nbias ncasc rng rngb stop stopb tail_h tail_l vdd 0 himosc_core

.control
set num_threads=1
save i(vhold)
let vhi = @vdd[dc]

* declare results before the first analysis, so they outlive each plot
let isrc_a_na = 0
let isrc_b_na = 0
let ratio_src_ba = 0

echo measuring range A
op
let isrc_a_na = i(vhold)*1e9

echo measuring range B
alter vrng dc = $&vhi
alter vrngb dc = 0
op
let isrc_b_na = i(vhold)*1e9

let ratio_src_ba = isrc_b_na/isrc_a_na
print isrc_a_na isrc_b_na ratio_src_ba
.endc
.end
