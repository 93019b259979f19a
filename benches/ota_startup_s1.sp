* ota start-up in the S1 lossy integrator's network, its input common mode late

* The input common mode stays at 0 V until vdd is up and then rises in 1 us. Every node starts
* at 0 V and vdd ramps in {ramp}. The figures are taken over the last 5 us of a 10 us window
* after the ramp, and settling counts from the end of the ramp, 0 where the outputs settled
* during it.
.param ramp = 1u
.csparam ramp_time = {ramp}

* The longest time step is 20 ns, or a thousandth of a slower ramp. The truncation-error control
* takes shorter steps on a ring by itself.
.csparam step_time = {max(20n, ramp / 1000)}

* An OTA that is not live 5 us into the judged window fails the error rows, which is stricter than
* the settle row's 20 us. The latest settle on record is 1.0 us.
.param window = 10u
.csparam window_time = {window}
.param cint = 1.2054p
.param csum = 0.43p
.param cload = 0.5p
.param ccouple = 16p
.csparam supply = {vdd}

* Integrate by Gear's method. With the trapezoidal rule the 100 us ramp at ss_cold ran into a state with
* the outputs outside the supplies.
.option method=gear

* Each network resistor is one res_xhigh_po body 1.41 um wide with the resistance at tt of
* the filter's string (8 units of 20.005 kohm, and 10.5 units of 26.256 kohm for the S3
* damping), which simulates several times faster than the string and moves with the corners
.subckt bench_r8 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
.ends
.subckt bench_r10p5 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=17.74
.ends

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Bvcm vcm 0 v = v(vdd) / 2
Ibias vdd ibias 10u
Vs1 drive 0 pwl(0 0 {ramp} 0 {ramp + 1u} {vdd / 2})
Xin_p drive sum_p bench_r8
Xin_n drive sum_n bench_r8
Xback_p outn sum_p bench_r8
Cback_p outn sum_p {cint}
Xback_n outp sum_n bench_r8
Cback_n outp sum_n {cint}
Csum_p sum_p 0 {csum}
Csum_n sum_n 0 {csum}
Xload_p outp vcm bench_r8
Xload_n outn vcm bench_r8
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}
Xdut vdd 0 sum_p sum_n outp outn vcm ibias ota

.control
set num_threads=1

* figures in mV and us
let cm_error = 0
let diff_error = 0
let settle = 0

let stop = ramp_time + window_time
tran $&step_time $&stop uic
* An output far outside the supplies is a false solution, so stop the run with an error that names it
let high = (vecmax(v(outp)) gt supply + 0.1) + (vecmax(v(outn)) gt supply + 0.1)
let low = (vecmin(v(outp)) lt -0.1) + (vecmin(v(outn)) lt -0.1)
if high + low > 0
  let stop = the_outputs_left_the_supplies
end

* The distance of each output from its final value marks the last time at which it lay more
* than 50 mV away
let judged = time ge stop - 5e-6
let away_p = abs(v(outp) - v(outp)[length(time) - 1])
let away_n = abs(v(outn) - v(outn)[length(time) - 1])
let far = (away_p + away_n + abs(away_p - away_n)) / 2 gt 0.05
let cm_error = 1e3 * vecmax(judged * abs((v(outp) + v(outn)) / 2 - v(vcm)))
let diff_error = 1e3 * vecmax(judged * abs(v(outp) - v(outn)))
let settle = 1e6 * (vecmax(far * time) - ramp_time)
let settle = (settle + abs(settle)) / 2

setplot const
print cm_error diff_error settle
.endc
.end
