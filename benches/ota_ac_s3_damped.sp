* ota loops in S3's damped integrator

* The input comes through the coupling capacitor, the loop resistor from the lossless integrator's
* output at vcm, and 10.5 units of damping with C from the opposite output. Each output drives the
* lossless integrator's input resistor.
Ccouple_p drive in_p {ccouple}
Xin_p in_p sum_p bench_r8
Ccouple_n drive in_n {ccouple}
Xin_n in_n sum_n bench_r8
Xloop_p vcm sum_p bench_r8
Xloop_n vcm sum_n bench_r8
Xdamp_p outn sum_p bench_r10p5
Xdamp_n outp sum_n bench_r10p5
Xnext_p outp vcm bench_r8
Xnext_n outn vcm bench_r8

* each output carries its bank's bottom plates and the wiring
.param cload = {cbank_plates + cwiring}

.include $ROOT/benches/ota_network.inc
.end
