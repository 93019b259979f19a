* ota start-up path release and re-engage, as fractions of the tail current

* Both inputs ramp together from 0.3 V to vdd/2 in 4 us and back in 4 us, with the outputs
* loaded by the integrator resistor to vcm. The tail current at which start falls on the way
* up is the release point, and the one at which it rises on the way down the re-engage point,
* each over the tail current at vdd/2. A transient carries the path's state from one input to
* the next, where a DC sweep may land on either state inside the hysteresis.
.param vcm = {vdd / 2}
.csparam supply = {vdd}

* integrator resistor, one res_xhigh_po body with the resistance of the filter's 8 units at tt
.subckt bench_r8 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Vin inp 0 pwl(0 0.3 4u {vcm} 8u 0.3)
Vsame inn inp 0
Xload_p outp vcm bench_r8
Xload_n outn vcm bench_r8
Vsecond_p outp__drain outp 0
Vsecond_n outn__drain outn 0
Vtail tail__drain tail 0
Xdut vdd 0 inp inn outp outn vcm ibias sense sense first_cm first_cm outp__drain outn__drain tail tail__drain ota_probe

.control
set num_threads=1
let release = 0
let reengage = 0
let hysteresis = 0
let half = supply / 2
let full = 0
let first = 0

tran 10n 8u
let tail_current = i(vtail)
let up = time le 4e-6
let steps = vector(length(time))

* top of the ramp
let top = vecmin(steps + 1e9 * up)
let full = tail_current[$&top - 1]

* first step of the rise with start low, and first step of the fall with start high
let first = vecmin(steps + 1e9 * ((v(xdut.start) gt half) + (1 - up)))
let release = tail_current[$&first] / full
let first = vecmin(steps + 1e9 * ((v(xdut.start) lt half) + up))
let reengage = tail_current[$&first] / full
let hysteresis = release - reengage

setplot const
print release reengage hysteresis
.endc
.end
