* pmirror_demo output current ratio at equal drain voltages

.param iref = 10u
Vdd vdd 0 {vdd}
Iref ref 0 {iref}

* hold the output at the reference drain voltage
Eout hold 0 ref 0 1
Vout out hold 0

Xdut ref out vdd pmirror_demo

.control
set num_threads=1
op
let ratio = i(vout) / 10u
let vsg_ref = v(vdd) - v(ref)
print ratio vsg_ref
.endc
.end
