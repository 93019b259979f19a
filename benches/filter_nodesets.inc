* Operating-point guesses for the if_filter instance xdut

* Newton starts every OTA of the filter near its live state, outputs and summing nodes at vdd/2 and
* the inner analog nodes between their values at tt and at ss_cold. From a cold start a few mismatch
* samples at ff wandered until the resistors' voltage terms overflowed, and guesses taken at tt alone
* sent the operating points at ss_cold into gmin and source stepping.
.nodeset v(outp)={vdd / 2} v(outn)={vdd / 2} v(xdut.s1_outp)={vdd / 2} v(xdut.s1_outn)={vdd / 2}
+ v(xdut.s2_outp)={vdd / 2} v(xdut.s2_outn)={vdd / 2} v(xdut.x2.mid_p)={vdd / 2} v(xdut.x2.mid_n)={vdd / 2}
+ v(xdut.x4.mid_p)={vdd / 2} v(xdut.x4.mid_n)={vdd / 2}
.nodeset v(xdut.x0.sum_p)={vdd / 2} v(xdut.x0.sum_n)={vdd / 2}
.nodeset v(xdut.x2.damped_sum_p)={vdd / 2} v(xdut.x2.damped_sum_n)={vdd / 2} v(xdut.x2.lossless_sum_p)={vdd / 2} v(xdut.x2.lossless_sum_n)={vdd / 2}
.nodeset v(xdut.x4.damped_sum_p)={vdd / 2} v(xdut.x4.damped_sum_n)={vdd / 2} v(xdut.x4.lossless_sum_p)={vdd / 2} v(xdut.x4.lossless_sum_n)={vdd / 2}

* S1
.nodeset v(xdut.x0.x0.first_p)={vdd - 0.78} v(xdut.x0.x0.first_n)={vdd - 0.78}
+ v(xdut.x0.x0.first_cm)={vdd - 0.78} v(xdut.x0.x0.tail)={0.26} v(xdut.x0.x0.sink_gate)={0.64}
+ v(xdut.x0.x0.miller_p)={vdd / 2} v(xdut.x0.x0.miller_n)={vdd / 2} v(xdut.x0.x0.sense)={vdd / 2}
+ v(xdut.x0.x0.cmfb_sense)={vdd - 0.67} v(xdut.x0.x0.cmfb_reference)={vdd - 0.65}
+ v(xdut.x0.x0.cmfb_tail)={0.28} v(xdut.x0.x0.detect)={vdd - 0.1} v(xdut.x0.x0.hysteresis)={0}
+ v(xdut.x0.x0.start)={0} v(xdut.x0.x0.release)={vdd}

* S2, damped integrator
.nodeset v(xdut.x2.x0.first_p)={vdd - 0.78} v(xdut.x2.x0.first_n)={vdd - 0.78}
+ v(xdut.x2.x0.first_cm)={vdd - 0.78} v(xdut.x2.x0.tail)={0.26} v(xdut.x2.x0.sink_gate)={0.64}
+ v(xdut.x2.x0.miller_p)={vdd / 2} v(xdut.x2.x0.miller_n)={vdd / 2} v(xdut.x2.x0.sense)={vdd / 2}
+ v(xdut.x2.x0.cmfb_sense)={vdd - 0.67} v(xdut.x2.x0.cmfb_reference)={vdd - 0.65}
+ v(xdut.x2.x0.cmfb_tail)={0.28} v(xdut.x2.x0.detect)={vdd - 0.1} v(xdut.x2.x0.hysteresis)={0}
+ v(xdut.x2.x0.start)={0} v(xdut.x2.x0.release)={vdd}

* S2, lossless integrator
.nodeset v(xdut.x2.x8.first_p)={vdd - 0.78} v(xdut.x2.x8.first_n)={vdd - 0.78}
+ v(xdut.x2.x8.first_cm)={vdd - 0.78} v(xdut.x2.x8.tail)={0.26} v(xdut.x2.x8.sink_gate)={0.64}
+ v(xdut.x2.x8.miller_p)={vdd / 2} v(xdut.x2.x8.miller_n)={vdd / 2} v(xdut.x2.x8.sense)={vdd / 2}
+ v(xdut.x2.x8.cmfb_sense)={vdd - 0.67} v(xdut.x2.x8.cmfb_reference)={vdd - 0.65}
+ v(xdut.x2.x8.cmfb_tail)={0.28} v(xdut.x2.x8.detect)={vdd - 0.1} v(xdut.x2.x8.hysteresis)={0}
+ v(xdut.x2.x8.start)={0} v(xdut.x2.x8.release)={vdd}

* S3, damped integrator
.nodeset v(xdut.x4.x0.first_p)={vdd - 0.78} v(xdut.x4.x0.first_n)={vdd - 0.78}
+ v(xdut.x4.x0.first_cm)={vdd - 0.78} v(xdut.x4.x0.tail)={0.26} v(xdut.x4.x0.sink_gate)={0.64}
+ v(xdut.x4.x0.miller_p)={vdd / 2} v(xdut.x4.x0.miller_n)={vdd / 2} v(xdut.x4.x0.sense)={vdd / 2}
+ v(xdut.x4.x0.cmfb_sense)={vdd - 0.67} v(xdut.x4.x0.cmfb_reference)={vdd - 0.65}
+ v(xdut.x4.x0.cmfb_tail)={0.28} v(xdut.x4.x0.detect)={vdd - 0.1} v(xdut.x4.x0.hysteresis)={0}
+ v(xdut.x4.x0.start)={0} v(xdut.x4.x0.release)={vdd}

* S3, lossless integrator
.nodeset v(xdut.x4.x8.first_p)={vdd - 0.78} v(xdut.x4.x8.first_n)={vdd - 0.78}
+ v(xdut.x4.x8.first_cm)={vdd - 0.78} v(xdut.x4.x8.tail)={0.26} v(xdut.x4.x8.sink_gate)={0.64}
+ v(xdut.x4.x8.miller_p)={vdd / 2} v(xdut.x4.x8.miller_n)={vdd / 2} v(xdut.x4.x8.sense)={vdd / 2}
+ v(xdut.x4.x8.cmfb_sense)={vdd - 0.67} v(xdut.x4.x8.cmfb_reference)={vdd - 0.65}
+ v(xdut.x4.x8.cmfb_tail)={0.28} v(xdut.x4.x8.detect)={vdd - 0.1} v(xdut.x4.x8.hysteresis)={0}
+ v(xdut.x4.x8.start)={0} v(xdut.x4.x8.release)={vdd}
