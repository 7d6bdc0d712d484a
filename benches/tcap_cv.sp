tcap cv
.include ../build/netlist/himosc_tcap.spice

* slow ramp through a small series resistor
vramp drive 0 pwl(0 0 150u 1.5)
rsense drive vcap 1k
xdut vcap 0 himosc_tcap

.control
set num_threads=1
save v(drive) v(vcap)

let ceffs = vector(5)
let knees = vector(5)
let failed = 0
let index = 0
let ceff_now = 0

foreach celsius -20 5 27 55 85
  option temp=$celsius
  tran 0.1u 150u 0 0.1u

  * derive local capacitance from the sense current
  let isense = (v(drive) - v(vcap))/1k
  let clocal = isense/deriv(v(vcap))

  * integrate the charge across the window
  let tlow = -1
  let thigh = -1
  let qwin = 0
  meas tran tlow when v(vcap)=0.4 rise=1
  meas tran thigh when v(vcap)=0.7 rise=1
  meas tran qwin integ isense from=tlow to=thigh

  * find the knee half way from depletion to inversion
  let cdep = -1
  let cinv = -1
  let knee = -1
  meas tran cdep find clocal when v(vcap)=0.2 rise=1
  meas tran cinv find clocal when v(vcap)=1.4 rise=1
  let chalf = (cdep + cinv)/2
  meas tran knee find v(vcap) when clocal=chalf rise=1

  if (tlow < 0) | (thigh < 0) | (cdep < 0) | (cinv < 0) | (knee < 0)
    let failed = failed + 1
  end
  let ceffs[index] = qwin/0.3
  let knees[index] = knee
  let ceff_now = qwin/0.3*1e12
  echo tcap_cv: $celsius C, Ceff $&ceff_now pF, knee $&knee V
  let index = index + 1
end

* take the box slope of Ceff over 105 C
let ceff_pf = ceffs[2]*1e12
let slope_ppm_per_c = (vecmax(ceffs) - vecmin(ceffs))/(mean(ceffs)*105)*1e6
let knee_v = knees[2]
let margin_tl_v = vecmin(knees) - 0.4
let margin_th_v = 0.7 - vecmax(knees)
if failed > 0
  echo tcap_cv: $&failed temperatures with a failed measure
  quit 1
end
print ceff_pf slope_ppm_per_c knee_v margin_tl_v margin_th_v
.endc
.end
