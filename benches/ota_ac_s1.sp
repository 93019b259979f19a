* ota loops in S1's lossy integrator

* Feedback R and C from the opposite output. Each output drives S2 through the coupling capacitor
* into S2's input resistor, whose far end is S2's summing node, held at vcm.
Xin_p drive sum_p bench_r8
Xin_n drive sum_n bench_r8
Xfeedback_p outn sum_p bench_r8
Xfeedback_n outp sum_n bench_r8
Ccouple_p outp next_p {ccouple}
Xnext_p next_p vcm bench_r8
Ccouple_n outn next_n {ccouple}
Xnext_n next_n vcm bench_r8

* each output carries its bank's bottom plates, the coupling capacitor's and the wiring
.param cload = {cbank_plates + ccouple_plates + cwiring}

.include $ROOT/benches/ota_network.inc
.end
