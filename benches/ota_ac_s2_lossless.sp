* ota loops in S2's lossless integrator

* The input resistor comes from the damped integrator's output at vcm, and C alone closes the loop.
* Each output drives the loop resistor into the damped integrator's summing node and, through the
* coupling capacitor, S3's input resistor, both far ends at vcm.
Xin_p vcm sum_p bench_r8
Xin_n vcm sum_n bench_r8
Xloop_p outp vcm bench_r8
Xloop_n outn vcm bench_r8
Ccouple_p outp next_p {ccouple}
Xnext_p next_p vcm bench_r8
Ccouple_n outn next_n {ccouple}
Xnext_n next_n vcm bench_r8

* each output carries its bank's bottom plates, the coupling capacitor's and the wiring
.param cload = {cbank_plates + ccouple_plates + cwiring}

.include $ROOT/benches/ota_network.inc
.end
