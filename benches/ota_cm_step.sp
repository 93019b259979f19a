* ota common-mode step in the S3 damped integrator's network

* A 100 mV common-mode step at 1 us reaches the inputs through the coupling capacitors.
* A stable pair of common-mode loops has settled long before the window from 4 to 6 us,
* so what the output common mode still moves there is ringing or an oscillation.
.param cint = 1.2054p
.param csum = 0.43p
.param cload = 0.5p
.param ccouple = 16p
.param vcm = {vdd / 2}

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

* the common-mode step, on both inputs through the coupling capacitors
Vdrive drive vcm pwl(0 0 1u 0 1.001u 0.1)
Cin_p drive in_p {ccouple}
Xin_p in_p sum_p bench_r8
Cin_n drive in_n {ccouple}
Xin_n in_n sum_n bench_r8

* the rest of the network as in ota_ac
Xnext_p vcm sum_p bench_r8
Xnext_n vcm sum_n bench_r8
Xdamp_p outn sum_p bench_r10p5
Cint_p outn sum_p {cint}
Xdamp_n outp sum_n bench_r10p5
Cint_n outp sum_n {cint}
Csum_p sum_p 0 {csum}
Csum_n sum_n 0 {csum}
Xload_p outp vcm bench_r8
Xload_n outn vcm bench_r8
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}

Xdut vdd 0 sum_p sum_n outp outn vcm ibias ota

* Start Newton near the live solution, since the resistors' voltage terms let it wander
.nodeset v(outp)={vcm} v(outn)={vcm} v(sum_p)={vcm} v(sum_n)={vcm}

.control
set num_threads=1
let ripple = 0
let excursion = 0
tran 10n 6u
let cm = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
meas tran window_high max cm from=4u to=6u
meas tran window_low min cm from=4u to=6u
meas tran step_high max cm from=1u to=6u
meas tran step_low min cm from=1u to=6u
let ripple = window_high - window_low
let excursion = step_high - step_low
setplot const
print ripple excursion
.endc
.end
