* ota supply current, second-stage current, output common mode, offset and swing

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

* Supplies and drive come up from 0 V in 1 us and the drive then steps through four plateaus,
* each read at its end. A transient reaches every operating point from the one before, where a
* cold operating point of these networks landed on states far outside the supplies in a few
* mismatch samples with every solver option tried. An operating point seeded at the live state
* needed gmin stepping, and a dc sweep of the drive from it took 17 times the transient's
* Newton iterations.
.param ramp = 1u
.param first = 3u
.param step = 1.5u
.csparam read_1 = {first - 10n}
.csparam read_2 = {first + step - 10n}
.csparam read_3 = {first + 2 * step - 10n}
.csparam read_4 = {first + 3 * step - 10n}
.csparam stop_time = {first + 3 * step}

* Each reading is compared with the same node 0.5 us earlier. The outputs move by 0.2 uV or less
* there, and a plateau that has not settled stops the run.
.csparam settle_limit = 10u
.csparam early_1 = {first - 10n - 0.5u}
.csparam early_2 = {first + step - 10n - 0.5u}
.csparam early_3 = {first + 2 * step - 10n - 0.5u}
.csparam early_4 = {first + 3 * step - 10n - 0.5u}

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vcm vcm 0 pwl(0 0 {ramp} {vcm})
Ibias vdd ibias 10u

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

* S1 network, driven differentially for the swing: 10 mV, -10 mV, 0.4 V and -0.4 V
.param small = 0.01
.param large = 0.4
Vdrive_p drive_p vcm pwl(0 {small / 2} {first} {small / 2} {first + 1n} {-small / 2} {first + step} {-small / 2}
+ {first + step + 1n} {large / 2} {first + 2 * step} {large / 2} {first + 2 * step + 1n} {-large / 2})
Vdrive_n drive_n vcm pwl(0 {-small / 2} {first} {-small / 2} {first + 1n} {small / 2} {first + step} {small / 2}
+ {first + step + 1n} {-large / 2} {first + 2 * step} {-large / 2} {first + 2 * step + 1n} {large / 2})
Xin_p drive_p s1_p bench_r8
Xin_n drive_n s1_n bench_r8
Xback_p s1out_n s1_p bench_r8
Xback_n s1out_p s1_n bench_r8
Xs1load_p s1out_p vcm bench_r8
Xs1load_n s1out_n vcm bench_r8
Xswing vdd 0 s1_p s1_n s1out_p s1out_n vcm ibias ota

.control
set num_threads=1

* figures in uA and mV
let idd = 0
let second_least = 0
let second_most = 0
let cm_error = 0
let offset = 0
let compression = 0

* The S3 network's noise gain is one plus the damping over the second integrator's resistor
let noise_gain = 1 + 10.5 / 8

tran 10n $&stop_time 0 20n uic

* A node far outside the supplies is a false solution, so stop the run with an error that names it
let rails = 0
foreach node outp outn sum_p sum_n s1out_p s1out_n s1_p s1_n
  let rails = rails + (vecmax(v($node)) gt supply + 0.1) + (vecmin(v($node)) lt -0.1)
end
if rails > 0
  let stop = the_operating_point_left_the_supplies
end

* S3 figures at the end of the first plateau
meas tran idd_read find i(vdd3) at=$&read_1
meas tran second_p_read find i(vsecond_p) at=$&read_1
meas tran second_n_read find i(vsecond_n) at=$&read_1
meas tran outp_read find v(outp) at=$&read_1
meas tran outn_read find v(outn) at=$&read_1
meas tran vcm_read find v(vcm) at=$&read_1

* S1 output at the end of each plateau
let s1_out = v(s1out_p) - v(s1out_n)
meas tran out_1 find s1_out at=$&read_1
meas tran out_2 find s1_out at=$&read_2
meas tran out_3 find s1_out at=$&read_3
meas tran out_4 find s1_out at=$&read_4

* Stop the run where a reading still moves
meas tran outp_early find v(outp) at=$&early_1
meas tran outn_early find v(outn) at=$&early_1
meas tran out_1_early find s1_out at=$&early_1
meas tran out_2_early find s1_out at=$&early_2
meas tran out_3_early find s1_out at=$&early_3
meas tran out_4_early find s1_out at=$&early_4
let moved = max(abs(outp_read - outp_early), abs(outn_read - outn_early))
let moved = max(moved, max(abs(out_1 - out_1_early), abs(out_2 - out_2_early)))
let moved = max(moved, max(abs(out_3 - out_3_early), abs(out_4 - out_4_early)))
if moved > settle_limit
  let stop = a_plateau_had_not_settled
end

* A pair of opposite signs leaves the offset out of each gain
let idd = -1e6 * idd_read
let second_p = 1e6 * second_p_read
let second_n = 1e6 * second_n_read
let second_least = (second_p + second_n - abs(second_p - second_n)) / 2
let second_most = (second_p + second_n + abs(second_p - second_n)) / 2
let cm_error = 1e3 * ((outp_read + outn_read) / 2 - vcm_read)
let offset = 1e3 * (outp_read - outn_read) / noise_gain
let small_gain = (out_1 - out_2) / 0.02
let large_gain = (out_3 - out_4) / 0.8
let compression = db(large_gain / small_gain)

setplot const
print idd second_least second_most cm_error offset compression
.endc
.end
