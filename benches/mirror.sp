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
* measure against the reference source's own current
let reference = @iref[current]
let ratio = i(vout) / reference
let vsg_ref = v(vdd) - v(ref)
print ratio vsg_ref
.endc
.end
