* ota supply current, second-stage current, output common mode and offset

* The S3 damped integrator's network at DC, where the coupling capacitor leaves the
* damping string and the second integrator's output string as the only paths to the inputs
.param vcm = {vdd / 2}
.csparam supply = {vdd}

* Each network resistor is one res_xhigh_po body 1.41 um wide with the resistance at tt of
* the filter's string (8 units of 20.005 kohm, and 10.5 units of 26.256 kohm for the S3
* damping), which simulates several times faster than the string and moves with the corners
.subckt bench_r8 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
.ends
.subckt bench_r10p5 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=17.74
.ends

* Supplies come up from 0 V in 1 us and the figures are read 3 us in. A transient reaches the
* operating point from 0 V, where a cold operating point of this network landed on states far
* outside the supplies in a few mismatch samples with every solver option tried. An operating
* point seeded at the live state needed gmin stepping.
.param ramp = 1u
.param first = 3u
.csparam read_1 = {first - 10n}
.csparam stop_time = {first}

* Each reading is compared with the same node 0.5 us earlier. The outputs move by 0.2 uV or less
* there, and a network that has not settled stops the run.
.csparam settle_limit = 10u
.csparam early_1 = {first - 10n - 0.5u}

Vcm vcm 0 pwl(0 0 {ramp} {vcm})
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

* S3 network, its own supply so that idd is this OTA's alone
Vdd3 vdd3 0 pwl(0 0 {ramp} {vdd})
Ibias3 vdd ibias3 10u
Xnext_p vcm sum_p bench_r8
Xnext_n vcm sum_n bench_r8
Xdamp_p outn sum_p bench_r10p5
Xdamp_n outp sum_n bench_r10p5
Xload_p outp vcm bench_r8
Xload_n outn vcm bench_r8
Vsecond_p outp__drain outp 0
Vsecond_n outn__drain outn 0
Vtail tail__drain tail 0
Xdut vdd3 0 sum_p sum_n outp outn vcm ibias3 sense sense first_cm first_cm outp__drain outn__drain tail tail__drain ota_probe

.control
set num_threads=1

* figures in uA and mV
let idd = 0
let second_least = 0
let second_most = 0
let cm_error = 0
let offset = 0

* The S3 network's noise gain is one plus the damping over the second integrator's resistor
let noise_gain = 1 + 10.5 / 8

tran 10n $&stop_time 0 20n uic

* A node far outside the supplies is a false solution, so stop the run with an error that names it
let rails = 0
foreach node outp outn sum_p sum_n
  let rails = rails + (vecmax(v($node)) gt supply + 0.1) + (vecmin(v($node)) lt -0.1)
end
if rails > 0
  let stop = the_operating_point_left_the_supplies
end

* S3 figures at the end of the run
meas tran idd_read find i(vdd3) at=$&read_1
meas tran second_p_read find i(vsecond_p) at=$&read_1
meas tran second_n_read find i(vsecond_n) at=$&read_1
meas tran outp_read find v(outp) at=$&read_1
meas tran outn_read find v(outn) at=$&read_1
meas tran vcm_read find v(vcm) at=$&read_1

* Stop the run where a reading still moves
meas tran outp_early find v(outp) at=$&early_1
meas tran outn_early find v(outn) at=$&early_1
let moved = max(abs(outp_read - outp_early), abs(outn_read - outn_early))
if moved > settle_limit
  let stop = the_network_had_not_settled
end

let idd = -1e6 * idd_read
let second_p = 1e6 * second_p_read
let second_n = 1e6 * second_n_read
let second_least = (second_p + second_n - abs(second_p - second_n)) / 2
let second_most = (second_p + second_n + abs(second_p - second_n)) / 2
let cm_error = 1e3 * ((outp_read + outn_read) / 2 - vcm_read)
let offset = 1e3 * (outp_read - outn_read) / noise_gain

setplot const
print idd second_least second_most cm_error offset
.endc
.end
