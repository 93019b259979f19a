* ota loop bench, parts shared by every position

* The design code's element values. R is 8 units of 2500.6 ohm, the damping strings 4.5 and 10.5
* units, C the integrating capacitor and ccouple the coupling capacitor ahead of each biquad. code
* comes from the row and sets csum, and each position's deck sets cload, the capacitance on each output.
.param cint = 1.2054p
.param ccouple = 16p

* Plates to ground on an output, from signoff extract of the gallery cells, are the trim bank's bottom
* plates (bottom_p of gallery_cap_bank, 35.8 fF) and the coupling capacitor's (b_p of
* gallery_coupling_16p, 162.1 fF). The sections are not drawn yet, so 100 fF stands for their wiring.
.param cbank_plates = 35.8f
.param ccouple_plates = 162f
.param cwiring = 100f
.param vcm = {vdd / 2}
.csparam supply = {vdd}

* Top-plate load of the drawn trim bank on each summing node, linear between codes 0, 11 and 31 as in
* the design code (southtile.design.elements.TOP_LOAD). The OTA's own input is in its netlist.
.param csum = {code <= 11 ? 47.58f + (127.84f - 47.58f) * code / 11 : 127.84f + (270.04f - 127.84f) * (code - 11) / 20}

* Each network resistor is one res_xhigh_po body 1.41 um wide with the resistance at tt of the
* filter's string, which simulates several times faster than the string and moves with the corners
.subckt bench_r8 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
.ends
.subckt bench_r4p5 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=7.598
.ends
.subckt bench_r10p5 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=17.74
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Vdrive drive vcm 0

* integrating capacitors from the opposite outputs, the bank's top-plate load and the output load
Cint_p outn sum_p {cint}
Cint_n outp sum_n {cint}
Csum_p sum_p 0 {csum}
Csum_n sum_n 0 {csum}
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}

* Break each loop with a voltage source from its return side to its forward side and a current
* source into the forward side, so the loop gain comes from one run of each (Middlebrook)
Vloop_p inp sum_p dc 0 ac 0
Iloop_p 0 inp dc 0 ac 0
Vloop_n inn sum_n dc 0 ac 0
Iloop_n 0 inn dc 0 ac 0
Vsense sense__gate sense dc 0 ac 0
Isense 0 sense__gate dc 0 ac 0
Vfirst first_cm__gate first_cm dc 0 ac 0
Ifirst 0 first_cm__gate dc 0 ac 0
Vsecond_p outp__drain outp 0
Vsecond_n outn__drain outn 0
Vtail tail__drain tail 0

Xdut vdd 0 inp inn outp outn vcm ibias sense sense__gate first_cm first_cm__gate outp__drain outn__drain tail tail__drain ota_probe

* Start Newton near the live solution, since the resistors' voltage terms let it wander
.nodeset v(outp)={vcm} v(outn)={vcm} v(sum_p)={vcm} v(sum_n)={vcm} v(inp)={vcm} v(inn)={vcm}

* The first stage's outputs sit about 0.75 V under vdd. Without this guess the S2 damped network at ff
* landed on a state with the outputs 2 V apart.
.nodeset v(xdut.first_p)={vdd - 0.75} v(xdut.first_n)={vdd - 0.75} v(first_cm)={vdd - 0.75}

.control
set num_threads=1

* results live in the const plot, so each run's plot can set them
let gain = 0
let ft = 0
let loop_fu = 0
let loop_pm = 0
let output_cm_gain = 0
let output_cm_fu = 0
let output_cm_pm = 0
let first_cm_gain = 0
let first_cm_fu = 0
let first_cm_pm = 0
let cm_error = 0
let top_load = 0
let gbw = 0
let delay = 0
let c_in = 0

op
let cm_error = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
let top_load = 1e15 * @csum_p[capacitance]

* A node far outside the supplies is a false solution, so stop the run with an error that names it
let rails = 0
foreach node outp outn inp inn sum_p sum_n
  let rails = rails + (v($node) lt -0.1) + (v($node) gt supply + 0.1)
end
if rails > 0
  let stop = the_operating_point_left_the_supplies
end

* differential loop at the inputs, voltage then current injection
alter vloop_p acmag = 1
alter vloop_n acmag = -1
ac dec 40 1e3 3e9
alter vloop_p acmag = 0
alter vloop_n acmag = 0
alter iloop_p acmag = 1
alter iloop_n acmag = -1
ac dec 40 1e3 3e9
alter iloop_p acmag = 0
alter iloop_n acmag = 0
let tv = -ac1.sum_p / ac1.inp
let ti = i(vloop_p) / (1 - i(vloop_p))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)

* The lossless integrator's loop gain rises from zero at DC, so the crossing is the last fall through 1
meas ac loop_crossing when loop_mag = 1 fall = last
meas ac loop_phase_at find loop_phase when loop_mag = 1 fall = last
let loop_fu = loop_crossing / 1e6
let loop_pm = 180 + loop_phase_at

* loaded gain of the OTA from the voltage run
let open = (ac1.outp - ac1.outn) / (ac1.inp - ac1.inn)
let open_mag = mag(open)
let gain = db(open[0])
meas ac unity when open_mag = 1 fall = 1
let ft = unity / 1e6

* One-pole model with an excess delay that meets the OTA's gain and phase at the design frequency
* (southtile.design.cascade.Ota): gain-bandwidth gbw in MHz and delay in ns
let design_frequency = 6.6e6
let open_phase = 180 / pi * cph(open)
meas ac open_at_design find open_mag at = 6.6e6
meas ac phase_at_design find open_phase at = 6.6e6
let dc_gain = open_mag[0]
let pole = open_at_design * design_frequency / dc_gain
let excess = -180 / pi * atan(design_frequency / pole) - phase_at_design
let bandwidth = open_at_design * design_frequency * sqrt(1 + (pole / design_frequency)^2) / cos(pi / 180 * excess)
let pole = bandwidth / dc_gain
let excess = -180 / pi * atan(design_frequency / pole) - phase_at_design
let gbw = open_at_design * design_frequency * sqrt(1 + (pole / design_frequency)^2) / cos(pi / 180 * excess) / 1e6
let delay = 1e9 * tan(pi / 180 * excess) / (2 * pi * design_frequency)

* The OTA's input capacitance in its loop at the design frequency, in fF, the Miller multiplication of
* the input pair's gate-drain capacitance included. Vloop_p carries the current out of the OTA's input.
let input_admittance = -ac1.vloop_p#branch / ac1.inp
let input_capacitance = imag(input_admittance) / (2 * pi * frequency)
meas ac input_at_design find input_capacitance at = 6.6e6
let c_in = 1e15 * input_at_design

* output common-mode loop at the gate of the sense device
alter vsense acmag = 1
ac dec 40 1e3 3e9
alter vsense acmag = 0
alter isense acmag = 1
ac dec 40 1e3 3e9
alter isense acmag = 0
let tv = -ac3.sense / ac3.sense__gate
let ti = i(vsense) / (1 - i(vsense))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac output_cm_crossing when loop_mag = 1 fall = 1
meas ac output_cm_phase_at find loop_phase when loop_mag = 1 fall = 1
let output_cm_gain = db(loop[0])
let output_cm_fu = output_cm_crossing / 1e6
let output_cm_pm = 180 + output_cm_phase_at

* first-stage common-mode loop at the gates of the loads
alter vfirst acmag = 1
ac dec 40 1e3 3e9
alter vfirst acmag = 0
alter ifirst acmag = 1
ac dec 40 1e3 3e9
alter ifirst acmag = 0
let tv = -ac5.first_cm / ac5.first_cm__gate
let ti = i(vfirst) / (1 - i(vfirst))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac first_cm_crossing when loop_mag = 1 fall = 1
meas ac first_cm_phase_at find loop_phase when loop_mag = 1 fall = 1
let first_cm_gain = db(loop[0])
let first_cm_fu = first_cm_crossing / 1e6
let first_cm_pm = 180 + first_cm_phase_at

setplot const
print gain ft gbw delay c_in loop_fu loop_pm output_cm_gain output_cm_fu output_cm_pm first_cm_gain first_cm_fu first_cm_pm cm_error top_load
.endc
