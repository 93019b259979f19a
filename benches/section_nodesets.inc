* Operating-point guesses for the sections of the cm_step bench, xs1, xs2 and xs3

* Newton starts every OTA near its live state, as benches/filter_nodesets.inc does for the whole
* filter. Without them S3's operating point at ss_cold converged only by ngspice's transient fallback,
* into a state with its outputs at -0.62 V and its damped integrator's outputs at 2.37 V.
.nodeset v(xs1.sum_p)={vdd / 2} v(xs1.sum_n)={vdd / 2}
+ v(xs2.damped_sum_p)={vdd / 2} v(xs2.damped_sum_n)={vdd / 2} v(xs2.lossless_sum_p)={vdd / 2} v(xs2.lossless_sum_n)={vdd / 2}
+ v(xs3.damped_sum_p)={vdd / 2} v(xs3.damped_sum_n)={vdd / 2} v(xs3.lossless_sum_p)={vdd / 2} v(xs3.lossless_sum_n)={vdd / 2}

* S1
.nodeset v(xs1.x0.first_p)={vdd - 0.78} v(xs1.x0.first_n)={vdd - 0.78}
+ v(xs1.x0.first_cm)={vdd - 0.78} v(xs1.x0.tail)={0.26} v(xs1.x0.sink_gate)={0.64}
+ v(xs1.x0.miller_p)={vdd / 2} v(xs1.x0.miller_n)={vdd / 2} v(xs1.x0.sense)={vdd / 2}
+ v(xs1.x0.cmfb_sense)={vdd - 0.67} v(xs1.x0.cmfb_reference)={vdd - 0.65}
+ v(xs1.x0.cmfb_tail)={0.28} v(xs1.x0.detect)={vdd - 0.1} v(xs1.x0.hysteresis)={0}
+ v(xs1.x0.start)={0} v(xs1.x0.release)={vdd}

* S2, damped integrator
.nodeset v(xs2.x0.first_p)={vdd - 0.78} v(xs2.x0.first_n)={vdd - 0.78}
+ v(xs2.x0.first_cm)={vdd - 0.78} v(xs2.x0.tail)={0.26} v(xs2.x0.sink_gate)={0.64}
+ v(xs2.x0.miller_p)={vdd / 2} v(xs2.x0.miller_n)={vdd / 2} v(xs2.x0.sense)={vdd / 2}
+ v(xs2.x0.cmfb_sense)={vdd - 0.67} v(xs2.x0.cmfb_reference)={vdd - 0.65}
+ v(xs2.x0.cmfb_tail)={0.28} v(xs2.x0.detect)={vdd - 0.1} v(xs2.x0.hysteresis)={0}
+ v(xs2.x0.start)={0} v(xs2.x0.release)={vdd}

* S2, lossless integrator
.nodeset v(xs2.x8.first_p)={vdd - 0.78} v(xs2.x8.first_n)={vdd - 0.78}
+ v(xs2.x8.first_cm)={vdd - 0.78} v(xs2.x8.tail)={0.26} v(xs2.x8.sink_gate)={0.64}
+ v(xs2.x8.miller_p)={vdd / 2} v(xs2.x8.miller_n)={vdd / 2} v(xs2.x8.sense)={vdd / 2}
+ v(xs2.x8.cmfb_sense)={vdd - 0.67} v(xs2.x8.cmfb_reference)={vdd - 0.65}
+ v(xs2.x8.cmfb_tail)={0.28} v(xs2.x8.detect)={vdd - 0.1} v(xs2.x8.hysteresis)={0}
+ v(xs2.x8.start)={0} v(xs2.x8.release)={vdd}

* S3, damped integrator
.nodeset v(xs3.x0.first_p)={vdd - 0.78} v(xs3.x0.first_n)={vdd - 0.78}
+ v(xs3.x0.first_cm)={vdd - 0.78} v(xs3.x0.tail)={0.26} v(xs3.x0.sink_gate)={0.64}
+ v(xs3.x0.miller_p)={vdd / 2} v(xs3.x0.miller_n)={vdd / 2} v(xs3.x0.sense)={vdd / 2}
+ v(xs3.x0.cmfb_sense)={vdd - 0.67} v(xs3.x0.cmfb_reference)={vdd - 0.65}
+ v(xs3.x0.cmfb_tail)={0.28} v(xs3.x0.detect)={vdd - 0.1} v(xs3.x0.hysteresis)={0}
+ v(xs3.x0.start)={0} v(xs3.x0.release)={vdd}

* S3, lossless integrator
.nodeset v(xs3.x8.first_p)={vdd - 0.78} v(xs3.x8.first_n)={vdd - 0.78}
+ v(xs3.x8.first_cm)={vdd - 0.78} v(xs3.x8.tail)={0.26} v(xs3.x8.sink_gate)={0.64}
+ v(xs3.x8.miller_p)={vdd / 2} v(xs3.x8.miller_n)={vdd / 2} v(xs3.x8.sense)={vdd / 2}
+ v(xs3.x8.cmfb_sense)={vdd - 0.67} v(xs3.x8.cmfb_reference)={vdd - 0.65}
+ v(xs3.x8.cmfb_tail)={0.28} v(xs3.x8.detect)={vdd - 0.1} v(xs3.x8.hysteresis)={0}
+ v(xs3.x8.start)={0} v(xs3.x8.release)={vdd}
