charge legs
.include ../build/netlist/himosc_charge.spice

* supplies, the cell on its own source
vdd vdd 0 {vdd}
vcell vddcell 0 {vdd}

* PMOS bias: 100 nA into a stacked unit and cascode diode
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

* logic inputs through 2 kohm
vq qsrc 0 0
vqb qbsrc 0 0
vrngb rngbsrc 0 0
vstop stopsrc 0 0
rq qsrc q 2k
rqb qbsrc qb 2k
rrngb rngbsrc rngb 2k
rstop stopsrc stop 2k

* vcap held by a source
vhold vcap 0 0.55
xdut vcap q qb pbiascell pcasc nbiascell ncasc rngb stop vddcell 0 himosc_charge

* bias links, opened to turn a mirror off for the leakage cases
rplink pbias pbiascell 1
rpoff pbiascell vdd 1e12
rnlink nbias nbiascell 1
rnoff nbiascell 0 1e12

.control
set num_threads=1
save i(vhold) i(vcell) v(nunit) v(pbias) v(pcasc) v(ncasc) v(xdut.dump)

let vhi = @vdd[dc]
let isrc = vector(12)
let isnk = vector(12)
let base = 0
let isnk_low = vector(2)
let dsnk_low_pct = 0
let vdump = vector(4)

* declare results before the first analysis, so they outlive each dc plot
let isrc_a_na = 0
let isnk_a_na = 0
let isrc_b_na = 0
let isnk_b_na = 0
let ratio_src_ba = 0
let ratio_snk_ba = 0
let src_sink_pct = 0
let dsrc_a_pct = 0
let dsnk_a_pct = 0
let dsrc_b_pct = 0
let dsnk_b_pct = 0
let vds_nunit_v = 0
let leak_discharge = 0
let leak_charge = 0
let ileak_na = 0
let ileak_dis_na = 0
let ileak_chg_na = 0
let iclamp_ua = 0
let vdump_min_v = 0
let vdump_max_v = 0
let idd = 0

* sweep range A, then range B
foreach range 0 1
  if $range = 0
    alter vrngb dc = $&vhi
  else
    alter vrngb dc = 0
  end

  * charge with q high
  alter vq dc = $&vhi
  alter vqb dc = 0
  dc vhold 0.3 0.7 0.05
  let base = 3*$range
  let isrc[base] = i(vhold)[2]
  let isrc[base+1] = i(vhold)[5]
  let isrc[base+2] = i(vhold)[8]
  let idd = -i(vcell)[5]
  let vdump[2*$range] = v(xdut.dump)[5]
  echo supply current range $range charging $&idd

  * discharge with q low
  alter vq dc = 0
  alter vqb dc = $&vhi
  dc vhold 0.3 0.7 0.05
  let isnk[base] = -i(vhold)[2]
  let isnk[base+1] = -i(vhold)[5]
  let isnk[base+2] = -i(vhold)[8]
  let isnk_low[$range] = -i(vhold)[0]
  let idd = -i(vcell)[5]
  let vdump[2*$range+1] = v(xdut.dump)[5]
  echo supply current range $range discharging $&idd
end

let isrc_a_na = isrc[1]*1e9
let isnk_a_na = isnk[1]*1e9
let isrc_b_na = isrc[4]*1e9
let isnk_b_na = isnk[4]*1e9
let ratio_src_ba = isrc[4]/isrc[1]
let ratio_snk_ba = isnk[4]/isnk[1]
let src_sink_pct = (isrc[1] - isnk[1])/isnk[1]*100
let dsrc_a_pct = (isrc[2] - isrc[0])/isrc[1]*100
let dsnk_a_pct = (isnk[2] - isnk[0])/isnk[1]*100
let dsrc_b_pct = (isrc[5] - isrc[3])/isrc[4]*100
let dsnk_b_pct = (isnk[5] - isnk[3])/isnk[4]*100
let dsnk_low_pct = (isnk_low[0] - isnk[1])/isnk[1]*100

* read the dump node over both phases and ranges
let vdump_min_v = vecmin(vdump)
let vdump_max_v = vecmax(vdump)

* read the sink unit drain voltage
let vds_nunit_v = v(nunit)[5]

* measure leakage in range B with every device on vcap off
* The default gmin of 1e-12 S across each junction passes a thousand times the femtoamperes
* measured here, and with a mirror off it holds the source stack's middle nodes (sm), which only
* leakage sets, away from their level, so that Newton fails on them. Take these cases at 1e-16 S.
option gmin=1e-16
alter rnlink = 1e12
alter rnoff = 1
alter vq dc = 0
alter vqb dc = $&vhi
dc vhold 0.3 0.7 0.05
let leak_discharge = vecmax(abs(i(vhold)))
alter rnlink = 1
alter rnoff = 1e12
alter rplink = 1e12
alter rpoff = 1
alter vq dc = $&vhi
alter vqb dc = 0
dc vhold 0.3 0.7 0.05
let leak_charge = vecmax(abs(i(vhold)))
let ileak_na = leak_discharge*1e9
if leak_charge > leak_discharge
  let ileak_na = leak_charge*1e9
end
let ileak_dis_na = leak_discharge*1e9
let ileak_chg_na = leak_charge*1e9

* check the clamp with stop high and the sink bias off
option gmin=1e-12
alter rnlink = 1e12
alter rnoff = 1
alter vq dc = 0
alter vqb dc = $&vhi
alter vstop dc = $&vhi
dc vhold 0.3 0.7 0.05
let iclamp_ua = -i(vhold)[5]*1e6

print isrc_a_na isnk_a_na isrc_b_na isnk_b_na
print ratio_src_ba ratio_snk_ba src_sink_pct
print dsrc_a_pct dsnk_a_pct dsrc_b_pct dsnk_b_pct dsnk_low_pct
print ileak_na ileak_dis_na ileak_chg_na iclamp_ua vds_nunit_v
print vdump_min_v vdump_max_v
.endc
.end
