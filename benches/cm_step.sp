* filter sections after a common-mode step, each in its own network

* Each section gets a 100 mV common-mode step at 1 us on its input, S1 directly and S2 and S3
* through their 16 pF coupling capacitors, and drives the load it sees in the filter: S1 and S2
* the next section's coupling capacitor and input resistor, S3 0.5 pF a side. A stable pair of
* common-mode loops in every OTA has settled long before the window from 4 to 6 us, so what the
* common mode of an OTA's outputs still moves there is ringing or an oscillation.
.param ccouple = 16p
.param cload = 0.5p
.param vcm = {vdd / 2}
.csparam supply = {vdd}

* The next section's input resistor is one res_xhigh_po body 1.41 um wide with the resistance
* at tt of the 8-unit string, which simulates several times faster than the string
.subckt bench_r8 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias1 vdd ibias1 10u
Ibias2a vdd ibias2a 10u
Ibias2b vdd ibias2b 10u
Ibias3a vdd ibias3a 10u
Ibias3b vdd ibias3b 10u
Vdrive drive vcm pwl(0 0 1u 0 1.001u 0.1)

* S1, driven directly, into S2's input network
Xs1 vdd 0 drive drive s1_outp s1_outn vcm ibias1 0 vdd 0 vdd 0 if_filter_s1
Cnext1_p s1_outp next1_p {ccouple}
Xnext1_p next1_p vcm bench_r8
Cnext1_n s1_outn next1_n {ccouple}
Xnext1_n next1_n vcm bench_r8

* S2 through its coupling capacitors, into S3's input network
Cin2_p drive in2_p {ccouple}
Cin2_n drive in2_n {ccouple}
Xs2 vdd 0 in2_p in2_n s2_outp s2_outn vcm ibias2a ibias2b 0 vdd 0 vdd 0 if_filter_s2
Cnext2_p s2_outp next2_p {ccouple}
Xnext2_p next2_p vcm bench_r8
Cnext2_n s2_outn next2_n {ccouple}
Xnext2_n next2_n vcm bench_r8

* S3 through its coupling capacitors, into the output load
Cin3_p drive in3_p {ccouple}
Cin3_n drive in3_n {ccouple}
Xs3 vdd 0 in3_p in3_n s3_outp s3_outn vcm ibias3a ibias3b 0 vdd 0 vdd 0 if_filter_s3
Cload_p s3_outp 0 {cload}
Cload_n s3_outn 0 {cload}

* Start Newton near the live solution at every OTA output
.nodeset v(s1_outp)={vcm} v(s1_outn)={vcm} v(s2_outp)={vcm} v(s2_outn)={vcm} v(s3_outp)={vcm} v(s3_outn)={vcm}
+ v(xs2.mid_p)={vcm} v(xs2.mid_n)={vcm} v(xs3.mid_p)={vcm} v(xs3.mid_n)={vcm}

.include $ROOT/benches/section_nodesets.inc

.control
set num_threads=1

* figures in mV: the larger peak-to-peak common mode of a section's OTAs in the window, and from
* the step on, which shows that the step reached the section
let s1 = 0
let s2 = 0
let s3 = 0
let step_s1 = 0
let step_s2 = 0
let step_s3 = 0
tran 10n 6u

* An OTA output outside the supplies is a false solution, and one far from vcm at the end a dead or
* stuck section, so stop the run with an error that names it
let outside = 0
let stuck = 0
let last = length(time) - 1
foreach node s1_outp s1_outn xs2.mid_p xs2.mid_n s2_outp s2_outn xs3.mid_p xs3.mid_n s3_outp s3_outn
  let outside = outside + (vecmax(v($node)) gt supply + 0.1) + (vecmin(v($node)) lt -0.1)
  let stuck = stuck + (abs(v($node)[last] - v(vcm)[last]) gt 0.2)
end
if outside > 0
  let stop = the_outputs_left_the_supplies
end
if stuck > 0
  let stop = an_ota_output_lies_far_from_vcm
end

let window = (time ge 4u) * (time le 6u)
let after = time ge 1u
let cm = 1e3 * ((v(s1_outp) + v(s1_outn)) / 2 - v(vcm))
let s1 = max(s1, vecmax(window * cm + (1 - window) * vecmin(cm)) - vecmin(window * cm + (1 - window) * vecmax(cm)))
let step_s1 = max(step_s1, vecmax(after * cm + (1 - after) * vecmin(cm)) - vecmin(after * cm + (1 - after) * vecmax(cm)))
let cm = 1e3 * ((v(xs2.mid_p) + v(xs2.mid_n)) / 2 - v(vcm))
let s2 = max(s2, vecmax(window * cm + (1 - window) * vecmin(cm)) - vecmin(window * cm + (1 - window) * vecmax(cm)))
let step_s2 = max(step_s2, vecmax(after * cm + (1 - after) * vecmin(cm)) - vecmin(after * cm + (1 - after) * vecmax(cm)))
let cm = 1e3 * ((v(s2_outp) + v(s2_outn)) / 2 - v(vcm))
let s2 = max(s2, vecmax(window * cm + (1 - window) * vecmin(cm)) - vecmin(window * cm + (1 - window) * vecmax(cm)))
let step_s2 = max(step_s2, vecmax(after * cm + (1 - after) * vecmin(cm)) - vecmin(after * cm + (1 - after) * vecmax(cm)))
let cm = 1e3 * ((v(xs3.mid_p) + v(xs3.mid_n)) / 2 - v(vcm))
let s3 = max(s3, vecmax(window * cm + (1 - window) * vecmin(cm)) - vecmin(window * cm + (1 - window) * vecmax(cm)))
let step_s3 = max(step_s3, vecmax(after * cm + (1 - after) * vecmin(cm)) - vecmin(after * cm + (1 - after) * vecmax(cm)))
let cm = 1e3 * ((v(s3_outp) + v(s3_outn)) / 2 - v(vcm))
let s3 = max(s3, vecmax(window * cm + (1 - window) * vecmin(cm)) - vecmin(window * cm + (1 - window) * vecmax(cm)))
let step_s3 = max(step_s3, vecmax(after * cm + (1 - after) * vecmin(cm)) - vecmin(after * cm + (1 - after) * vecmax(cm)))
setplot const
print s1 s2 s3 step_s1 step_s2 step_s3
.endc
.end
