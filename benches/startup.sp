* filter start-up from all nodes at 0 V

* Every node starts at 0 V and vdd ramps in {ramp}. The input common mode comes up with vdd, or
* with late = 1 stays at 0 V until vdd is up and then rises in 1 us. The figures are taken over
* the last 5 us of a 10 us window after the ramp, over the outputs of all five OTAs, and settling
* counts from the end of the ramp, 0 where every output settled during it.
.param ramp = 1u
.param late = 0
.csparam ramp_time = {ramp}

* A filter that is not live 5 us after the ramp fails the error rows in this window, which is
* stricter than the settle row's 20 us. The latest settle on record is 0.6 us.
.param window = 10u
.csparam window_time = {window}

* The longest time step is 50 ns, or a thousandth of a slower ramp. The truncation-error control
* takes shorter steps on a ring by itself, and a ring of 100 mV at 15 MHz reads 0.4 % low.
.param step_limit = 50n
.csparam step_time = {max(step_limit, ramp / 1000)}
.param cload = 0.5p
.csparam supply = {vdd}

* Integrate by Gear's method. With the trapezoidal rule the early case at ss_cold ran into a state with
* S1's outputs at 2.28 V and vdd at 1.62 V, which a step of 10 ns or gmin of 1e-15 also avoided.
.option method=gear

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Ibias vdd ibias 10u
Vlate late_cm 0 pwl(0 0 {ramp} 0 {ramp + 1u} {vdd / 2})
Bcm input_cm 0 v = {late} * v(late_cm) + (1 - {late}) * v(vdd) / 2
Vinp inp input_cm 0
Vinn inn input_cm 0

* trim pins at code 10, the design code's nominal code: trim1 and trim3 on vdd
Xdut vdd 0 inp inn outp outn ibias 0 vdd 0 vdd 0 if_filter
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}

.control
set num_threads=1

* figures in mV and us
let cm_error = 0
let diff_error = 0
let settle = 0

let stop = ramp_time + window_time
tran $&step_time $&stop uic

* An output far outside the supplies is a false solution, so stop the run with an error that names it
let outside = 0
foreach node outp outn xdut.s1_outp xdut.s1_outn xdut.s2_outp xdut.s2_outn xdut.x2.mid_p xdut.x2.mid_n xdut.x4.mid_p xdut.x4.mid_n
  let outside = outside + (vecmax(v($node)) gt supply + 0.1) + (vecmin(v($node)) lt -0.1)
end
if outside > 0
  let stop = the_outputs_left_the_supplies
end

* Take the largest errors of the five OTAs over the window, and the last time at which any
* output lay more than 50 mV from its final value
let judged = time ge stop - 5e-6
let last = length(time) - 1
let half = v(vdd) / 2
let cm = vecmax(judged * abs((v(xdut.s1_outp) + v(xdut.s1_outn)) / 2 - half))
let cm = max(cm, vecmax(judged * abs((v(xdut.x2.mid_p) + v(xdut.x2.mid_n)) / 2 - half)))
let cm = max(cm, vecmax(judged * abs((v(xdut.s2_outp) + v(xdut.s2_outn)) / 2 - half)))
let cm = max(cm, vecmax(judged * abs((v(xdut.x4.mid_p) + v(xdut.x4.mid_n)) / 2 - half)))
let cm = max(cm, vecmax(judged * abs((v(outp) + v(outn)) / 2 - half)))
let diff = vecmax(judged * abs(v(xdut.s1_outp) - v(xdut.s1_outn)))
let diff = max(diff, vecmax(judged * abs(v(xdut.x2.mid_p) - v(xdut.x2.mid_n))))
let diff = max(diff, vecmax(judged * abs(v(xdut.s2_outp) - v(xdut.s2_outn))))
let diff = max(diff, vecmax(judged * abs(v(xdut.x4.mid_p) - v(xdut.x4.mid_n))))
let diff = max(diff, vecmax(judged * abs(v(outp) - v(outn))))
let cm_error = 1e3 * cm
let diff_error = 1e3 * diff
let far = time * 0
foreach node outp outn xdut.s1_outp xdut.s1_outn xdut.s2_outp xdut.s2_outn xdut.x2.mid_p xdut.x2.mid_n xdut.x4.mid_p xdut.x4.mid_n
  let far = far + (abs(v($node) - v($node)[last]) gt 0.05)
end
let settle = 1e6 * (vecmax((far gt 0) * time) - ramp_time)
let settle = (settle + abs(settle)) / 2

setplot const
print cm_error diff_error settle
.endc
.end
