* gallery_cap_bank capacitance of each side and of both sides together over the 32 trim codes

.param code = 0
.param vcm = {vdd / 2}

* bottom plates at the common mode, one source a side to take the current through the bank
Vbottom_p bottom_p 0 dc {vcm} ac 0
Vbottom_n bottom_n 0 dc {vcm} ac 0

* top plates biased through a large resistor each, top_p driven with 1 A in the single-ended run
Vbias_p bias_p 0 {vcm}
Vbias_n bias_n 0 {vcm}
Rbias_p top_p bias_p 100e6
Rbias_n top_n bias_n 100e6
Idrive_p 0 top_p dc 0 ac 1
Idrive_n 0 top_n dc 0 ac 0

* bit k of the code on trimk, at 0 V or vdd
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

Xdut top_p bottom_p top_n bottom_n 0 trim0 trim1 trim2 trim3 trim4 gallery_cap_bank

.control
set num_threads=1
let fmeas = 1e6
let omega = 2 * pi * fmeas
let nominal = 11
let hold = 1e-3
let bias = 100e6
let side_p = vector(32)
let total_p = vector(32)
let differential_p = vector(32)
let differential_n = vector(32)
let cross = vector(32)
let resistance_p = vector(32)

* Take each side's capacitance from the current through its bottom source over the top voltage.
* The total at the top also holds the switches' channel and junctions to the trim pins and vss,
* which sit at a virtual ground in the integrator and do not set its RC. That rest is the
* top-plate load, which the OTA's summing node carries.
*
* The differential run holds both tops at AC ground through 1 mohm to their bias sources and
* drives bottom_p at +1/2 V and bottom_n at -1/2 V. A side's differential capacitance is the current
* out of its top into its bias source over its own bottom's drive, with side p's sign, so the
* coupling from the other side's bottom lowers it. The bank's differential capacitance is the top
* currents in antiphase, i(vbias_p) - i(vbias_n), over the 1 V differential drive, which is the mean
* of the two sides. The side match is side n's over side p's, less one, at the nominal code.
let code = 0
while code < 32
  alterparam code = $&code
  reset

  * side p
  alter rbias_p = $&bias
  alter rbias_n = $&bias
  alter vbottom_p acmag = 0
  alter vbottom_n acmag = 0
  alter idrive_p acmag = 1
  alter idrive_n acmag = 0
  ac lin 1 $&fmeas $&fmeas
  let side_p[code] = 1e12 * imag(i(vbottom_p) / v(top_p)) / omega
  let resistance_p[code] = real(v(top_p) / i(vbottom_p))
  let total_p[code] = 1e12 * imag(1 / v(top_p)) / omega

  * both sides, bottoms in antiphase and tops held
  alter idrive_p acmag = 0
  alter rbias_p = $&hold
  alter rbias_n = $&hold
  alter vbottom_p acmag = 0.5
  alter vbottom_p acphase = 0
  alter vbottom_n acmag = 0.5
  alter vbottom_n acphase = 180
  ac lin 1 $&fmeas $&fmeas
  let differential_p[code] = 1e12 * imag(i(vbias_p)) / (0.5 * omega)
  let differential_n[code] = -1e12 * imag(i(vbias_n)) / (0.5 * omega)

  * coupling from bottom_n alone to top_p
  alter vbottom_p acmag = 0
  alter vbottom_n acmag = 1
  alter vbottom_n acphase = 0
  ac lin 1 $&fmeas $&fmeas
  let cross[code] = 1e15 * imag(i(vbias_p)) / omega
  let code = code + 1
end

* figures in pF, fF and %
setplot const
let c_code0 = side_p[0]
let c_code1 = side_p[1]
let c_nominal = side_p[nominal]
let c_code30 = side_p[30]
let c_code31 = side_p[31]
let top_load = 1e3 * (total_p - side_p)
let top_code0 = top_load[0]
let top_nominal = top_load[nominal]
let top_code31 = top_load[31]
let differential = (differential_p + differential_n) / 2
let diff_code0 = differential[0]
let diff_nominal = differential[nominal]
let diff_code31 = differential[31]
let cross_least = vecmin(cross)
let cross_most = vecmax(cross)
let cross_nominal = cross[nominal]

* The switches and the lanes behind them add a series resistance that grows with the switched units.
* Seen from one unit it is the rise of side p's series resistance from code 0 to 31, scaled by the
* square of the whole capacitance over the switched part, times the 31 units, in kohm.
let switched = side_p[31] - side_p[0]
let switch_unit = 1e-3 * (resistance_p[31] - resistance_p[0]) * (side_p[31] / switched)^2 * 31

* Judge the steps on each side's differential capacitance, so that a bit lost on one side
* is not halved by the mean
let rise_p = differential_p[1, 31] - differential_p[0, 30]
let rise_n = differential_n[1, 31] - differential_n[0, 30]
let least_step = 1e3 * min(vecmin(rise_p), vecmin(rise_n))
let largest_step = 100 * max(vecmax(rise_p / differential_p[0, 30]), vecmax(rise_n / differential_n[0, 30]))
let side_mismatch = 100 * (differential_n[nominal] / differential_p[nominal] - 1)
print c_code0 c_code1 c_nominal c_code30 c_code31 top_code0 top_nominal top_code31
print diff_code0 diff_nominal diff_code31 cross_least cross_most cross_nominal least_step largest_step side_mismatch
print switch_unit
.endc
.end
