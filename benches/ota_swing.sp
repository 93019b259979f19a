* ota output swing in the S1 lossy integrator's network

* S1's network at DC, driven differentially through four plateaus: 10 mV, -10 mV, 0.4 V and
* -0.4 V, which take its output to 0.8 V peak to peak
.param vcm = {vdd / 2}
.csparam supply = {vdd}

* Each network resistor is one res_xhigh_po body 1.41 um wide with the resistance at tt of
* the filter's 8-unit string, 20.005 kohm, which simulates several times faster than the string
* and moves with the corners
.subckt bench_r8 a b
XR a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
.ends

* Supplies and drive come up from 0 V in 1 us and the drive then steps through the plateaus,
* each read at its end. A transient reaches every point from the one before, as in ota_dc.
.param ramp = 1u
.param first = 3u
.param step = 1.5u
.csparam read_1 = {first - 10n}
.csparam read_2 = {first + step - 10n}
.csparam read_3 = {first + 2 * step - 10n}
.csparam read_4 = {first + 3 * step - 10n}
.csparam stop_time = {first + 3 * step}

* Each reading is compared with the same node 0.5 us earlier. The output moves by 0.02 uV or less
* there, and a plateau that has not settled stops the run.
.csparam settle_limit = 10u
.csparam early_1 = {first - 10n - 0.5u}
.csparam early_2 = {first + step - 10n - 0.5u}
.csparam early_3 = {first + 2 * step - 10n - 0.5u}
.csparam early_4 = {first + 3 * step - 10n - 0.5u}

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vcm vcm 0 pwl(0 0 {ramp} {vcm})
Ibias vdd ibias 10u

* S1 network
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

* figure in dB
let compression = 0

tran 10n $&stop_time 0 20n uic

* A node far outside the supplies is a false solution, so stop the run with an error that names it
let rails = 0
foreach node s1out_p s1out_n s1_p s1_n
  let rails = rails + (vecmax(v($node)) gt supply + 0.1) + (vecmin(v($node)) lt -0.1)
end
if rails > 0
  let stop = the_operating_point_left_the_supplies
end

* S1 output at the end of each plateau and 0.5 us before it
let s1_out = v(s1out_p) - v(s1out_n)
meas tran out_1 find s1_out at=$&read_1
meas tran out_2 find s1_out at=$&read_2
meas tran out_3 find s1_out at=$&read_3
meas tran out_4 find s1_out at=$&read_4
meas tran out_1_early find s1_out at=$&early_1
meas tran out_2_early find s1_out at=$&early_2
meas tran out_3_early find s1_out at=$&early_3
meas tran out_4_early find s1_out at=$&early_4

* Stop the run where a reading still moves
let moved = max(abs(out_1 - out_1_early), abs(out_2 - out_2_early))
let moved = max(moved, max(abs(out_3 - out_3_early), abs(out_4 - out_4_early)))
if moved > settle_limit
  let stop = a_plateau_had_not_settled
end

* A pair of opposite signs leaves the offset out of each gain
let small_gain = (out_1 - out_2) / 0.02
let large_gain = (out_3 - out_4) / 0.8
let compression = db(large_gain / small_gain)

setplot const
print compression
.endc
.end
