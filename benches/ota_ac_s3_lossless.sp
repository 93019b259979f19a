* ota loops in S3's lossless integrator

* The input resistor comes from the damped integrator's output at vcm, and C alone closes the loop.
* Each output is the filter's, and drives the loop resistor into the damped integrator's summing node
* and the 0.5 pF of cload.
Xin_p vcm sum_p bench_r8
Xin_n vcm sum_n bench_r8
Xloop_p outp vcm bench_r8
Xloop_n outn vcm bench_r8

* each output carries its bank's bottom plates, the wiring and the filter's 0.5 pF output load
.param cload = {cbank_plates + cwiring + 0.5p}

.include $ROOT/benches/ota_network.inc
.end
