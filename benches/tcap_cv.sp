tcap cv
.include ../build/netlist/himosc_tcap.spice
.include ../spice/himosc_well.spice

* ramp every capacitor at 10 kV/s from 0 to 1 V
vwhole vcap 0 pwl(0 0 100u 1)
vnmos vn 0 pwl(0 0 100u 1)
vpmos vp 0 pwl(0 0 100u 1)
vjunction vj 0 pwl(0 0 100u 1)
xdut vcap 0 himosc_tcap
xwell vcap 0 himosc_well

* copy the parts as drawn, with the well estimate; their sum must match the cell and its well
xmn1 0 vn 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp1 vp 0 vp vp sg13_hv_pmos w=10u l=10u ng=1 m=21 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xwell_part vp 0 himosc_well

* place the kit's deep n-well outer junction over the drawn well, the basis of the cell's estimate
xjunction vj vj 0 isolbox l=78.36u w=35.74u

* hold a cell and the well junction at V_TH for their leakage
vhold vleak 0 dc 0.75
xleak vleak 0 himosc_tcap
xleak_junction vleak vleak 0 isolbox l=78.36u w=35.74u

.control
set num_threads=1
save i(vwhole) i(vnmos) i(vpmos) i(vjunction) i(vhold)

let vtl = 0.4
let vth = 0.75
let ramp = 1e4
let whole = vector(5)
let nmos = vector(5)
let pmos = vector(5)
let junction = vector(5)
let short = vector(5)
let failed = 0
let index = 0

foreach celsius -20 5 27 55 85
  option temp=$celsius
  tran 0.1u 100u 0 0.1u
  wrdata tcap_cv_$celsius i(vwhole)

  * integrate the charge that each ramp moves across the window
  let tlow = vtl/ramp
  let thigh = vth/ramp
  let qwhole = 0
  let qnmos = 0
  let qpmos = 0
  let qjunction = 0
  meas tran qwhole integ i(vwhole) from=$&tlow to=$&thigh
  meas tran qnmos integ i(vnmos) from=$&tlow to=$&thigh
  meas tran qpmos integ i(vpmos) from=$&tlow to=$&thigh
  meas tran qjunction integ i(vjunction) from=$&tlow to=$&thigh
  if (qwhole >= 0) | (qnmos >= 0) | (qpmos >= 0) | (qjunction >= 0)
    let failed = failed + 1
  end
  let whole[index] = -qwhole/(vth - vtl)
  let nmos[index] = -qnmos/(vth - vtl)
  let pmos[index] = -qpmos/(vth - vtl)
  let junction[index] = -qjunction/(vth - vtl)

  * compare the copied parts with the cell. The drawn cell carries its extracted wiring as
  * well, about 5% of Ceff, so the rows hold the shortfall of the parts between -0.2 and 8%.
  let short[index] = 100*(whole[index] - nmos[index] - pmos[index])/whole[index]
  let whole_pf = whole[index]*1e12
  let nmos_pf = nmos[index]*1e12
  let pmos_pf = pmos[index]*1e12
  echo tcap_cv: $celsius C, Ceff $&whole_pf pF (NMOS $&nmos_pf, PMOS $&pmos_pf)
  let index = index + 1
end

* take the leakage at 85 C and the upper threshold
option temp=85
op
let leak_na = -i(vhold)*1e9

if failed > 0
  echo tcap_cv: $&failed failed measures
  quit 1
end

* take box slopes over 105 C and each half, against 27 C
let ceff_pf = whole[2]*1e12
let slope_ppm_per_c = (vecmax(whole) - vecmin(whole))/(whole[2]*105)*1e6
let slope_cold_ppm_per_c = (whole[2] - whole[0])/(whole[2]*47)*1e6
let slope_hot_ppm_per_c = (whole[4] - whole[2])/(whole[2]*58)*1e6
let nmos_ceff_pf = nmos[2]*1e12
let nmos_slope_ppm_per_c = (vecmax(nmos) - vecmin(nmos))/(nmos[2]*105)*1e6
let nmos_slope_cold_ppm_per_c = (nmos[2] - nmos[0])/(nmos[2]*47)*1e6
let nmos_slope_hot_ppm_per_c = (nmos[4] - nmos[2])/(nmos[2]*58)*1e6
let pmos_ceff_pf = pmos[2]*1e12
let pmos_slope_ppm_per_c = (vecmax(pmos) - vecmin(pmos))/(pmos[2]*105)*1e6
let pmos_slope_cold_ppm_per_c = (pmos[2] - pmos[0])/(pmos[2]*47)*1e6
let pmos_slope_hot_ppm_per_c = (pmos[4] - pmos[2])/(pmos[2]*58)*1e6
let wiring_pf = (whole[2] - nmos[2] - pmos[2])*1e12
let parts_short_min_pct = vecmin(short)
let parts_short_max_pct = vecmax(short)
let junction_ceff_pf = junction[2]*1e12
let junction_slope_ppm_per_c = (vecmax(junction) - vecmin(junction))/(junction[2]*105)*1e6
print ceff_pf slope_ppm_per_c slope_cold_ppm_per_c slope_hot_ppm_per_c
print nmos_ceff_pf nmos_slope_ppm_per_c nmos_slope_cold_ppm_per_c nmos_slope_hot_ppm_per_c
print pmos_ceff_pf pmos_slope_ppm_per_c pmos_slope_cold_ppm_per_c pmos_slope_hot_ppm_per_c
print wiring_pf junction_ceff_pf junction_slope_ppm_per_c leak_na
print parts_short_min_pct parts_short_max_pct
.endc
.end
