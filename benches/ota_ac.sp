* ota loop gains, phase margins and loaded gain in the S3 damped integrator's network

* Element values of the design code: R is 8 units, the S3 damping 10.5 units, C the integrator
* capacitor, csum the trim bank's top-plate load at code 31 and cload the output load
.param cint = 1.2054p
.param csum = 0.43p
.param cload = 0.5p
.param ccouple = 16p
.param vcm = {vdd / 2}
.csparam supply = {vdd}

* Each network resistor is one res_xhigh_po body 1.41 um wide with the resistance at tt of
* the filter's string (8 units of 20.005 kohm, and 10.5 units of 26.256 kohm for the S3
* damping), which simulates several times faster than the string and moves with the corners
.subckt bench_r8 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
.ends
.subckt bench_r10p5 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=17.74
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u

* input resistors through the coupling capacitors, from a drive at vcm
Vdrive drive vcm 0
Cin_p drive in_p {ccouple}
Xin_p in_p sum_p bench_r8
Cin_n drive in_n {ccouple}
Xin_n in_n sum_n bench_r8

* the second integrator's output, live at vcm
Xnext_p vcm sum_p bench_r8
Xnext_n vcm sum_n bench_r8

* damping resistor and integrating capacitor from the opposite output
Xdamp_p outn sum_p bench_r10p5
Cint_p outn sum_p {cint}
Xdamp_n outp sum_n bench_r10p5
Cint_n outp sum_n {cint}
Csum_p sum_p 0 {csum}
Csum_n sum_n 0 {csum}

* the second integrator's input resistor and the output load
Xload_p outp vcm bench_r8
Xload_n outn vcm bench_r8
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

op
let cm_error = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))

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
meas ac loop_crossing when loop_mag = 1 fall = 1
meas ac loop_phase_at find loop_phase when loop_mag = 1 fall = 1
let loop_fu = loop_crossing / 1e6
let loop_pm = 180 + loop_phase_at

* loaded gain of the OTA from the voltage run
let open = (ac1.outp - ac1.outn) / (ac1.inp - ac1.inn)
let open_mag = mag(open)
let gain = db(open[0])
meas ac unity when open_mag = 1 fall = 1
let ft = unity / 1e6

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
print gain ft loop_fu loop_pm output_cm_gain output_cm_fu output_cm_pm first_cm_gain first_cm_fu first_cm_pm cm_error
.endc
.end
