* ota start from the dead state in the S3 damped integrator's network

* The supply is up, and the operating point is taken with the outputs and inputs clamped at 0 V
* and the first-stage outputs and their common-mode node at vdd. The clamps open 1 ns into the
* run. An OTA without a start-up path stays where such a dead state exists, and one with it leaves
* it. The figures are taken over the last 5 us of 10 us, and settling counts from the start.
* Clamps replace a seeded operating point, from which the solver reached states with nodes
* megavolts outside the supplies on the extracted netlist.
* An OTA that is not live 5 us into the judged window fails the error rows, which is stricter than
* the settle row's 20 us. The latest settle on record is 1.0 us.
.param window = 10u
.csparam window_time = {window}
.param cint = 1.2054p
.param csum = 0.43p
.param cload = 0.5p
.param ccouple = 16p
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

* S3 network of one OTA, inputs coupled to vcm and DC only through its own damping strings
.subckt bench_s3 vdd ibias vcm sum_p sum_n outp outn first_p first_n first_cm
Cin_p vcm in_p {ccouple}
Xin_p in_p sum_p bench_r8
Cin_n vcm in_n {ccouple}
Xin_n in_n sum_n bench_r8
Cnext_p vcm next_p {ccouple}
Xnext_p next_p sum_p bench_r8
Cnext_n vcm next_n {ccouple}
Xnext_n next_n sum_n bench_r8
Xdamp_p outn sum_p bench_r10p5
Cint_p outn sum_p {cint}
Xdamp_n outp sum_n bench_r10p5
Cint_n outp sum_n {cint}
Csum_p sum_p 0 {csum}
Csum_n sum_n 0 {csum}
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}
Xota vdd 0 sum_p sum_n outp outn vcm ibias first_p first_n first_cm sense ota_nodes
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd / 2}
Ibias vdd ibias 10u
Xs3 vdd ibias vcm sum_p sum_n outp outn first_p first_n first_cm bench_s3

* clamps, closed for the operating point and open from 1 ns
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e13
Vopen opened 0 pulse(1 0 1n 1n 1n 1 2)
Vlow low 0 0
Vhigh high 0 {vdd}
Sout_p outp low opened 0 clamp
Sout_n outn low opened 0 clamp
Ssum_p sum_p low opened 0 clamp
Ssum_n sum_n low opened 0 clamp
Sfirst_p first_p high opened 0 clamp
Sfirst_n first_n high opened 0 clamp
Sfirst_cm first_cm high opened 0 clamp

.control
set num_threads=1

* figures in mV and us
let cm_error = 0
let diff_error = 0
let settle = 0

tran 20n $&window_time
* An output far outside the supplies is a false solution, so stop the run with an error that names it
let high = (vecmax(v(outp)) gt supply + 0.1) + (vecmax(v(outn)) gt supply + 0.1)
let low = (vecmin(v(outp)) lt -0.1) + (vecmin(v(outn)) lt -0.1)
if high + low > 0
  let stop = the_outputs_left_the_supplies
end

* The distance of each output from its final value marks the last time at which it lay more
* than 50 mV away
let judged = time ge window_time - 5e-6
let away_p = abs(v(outp) - v(outp)[length(time) - 1])
let away_n = abs(v(outn) - v(outn)[length(time) - 1])
let far = (away_p + away_n + abs(away_p - away_n)) / 2 gt 0.05
let cm_error = 1e3 * vecmax(judged * abs((v(outp) + v(outn)) / 2 - v(vcm)))
let diff_error = 1e3 * vecmax(judged * abs(v(outp) - v(outn)))
let settle = 1e6 * vecmax(far * time)

setplot const
print cm_error diff_error settle
.endc
.end
