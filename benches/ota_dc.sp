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

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u

* S3 network, its own supply so that idd is this OTA's alone
Vdd3 vdd3 0 {vdd}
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

* S1 network, driven differentially at DC for the swing
Vdrive_p drive_p vcm 0
Vdrive_n drive_n vcm 0
Xin_p drive_p s1_p bench_r8
Xin_n drive_n s1_n bench_r8
Xback_p s1out_n s1_p bench_r8
Xback_n s1out_p s1_n bench_r8
Xs1load_p s1out_p vcm bench_r8
Xs1load_n s1out_n vcm bench_r8
Xswing vdd 0 s1_p s1_n s1out_p s1out_n vcm ibias ota

* Start Newton near the live solution, since the resistors' voltage terms let it wander
.nodeset v(outp)={vcm} v(outn)={vcm} v(sum_p)={vcm} v(sum_n)={vcm}
+ v(s1out_p)={vcm} v(s1out_n)={vcm} v(s1_p)={vcm} v(s1_n)={vcm}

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

* Drive the S1 network with a small signal of each sign, then with 0.4 V differential of each
* sign, the peak of 0.8 V peak to peak at its output. A pair of opposite signs leaves the
* offset out of each gain.
let drives = vector(4)
let drives[0] = 0.01
let drives[1] = -0.01
let drives[2] = 0.4
let drives[3] = -0.4
let outputs = vector(4)
let index = 0
foreach drive 0.01 -0.01 0.4 -0.4
  alter vdrive_p dc = $drive / 2
  alter vdrive_n dc = -$drive / 2
  op

  * A node far outside the supplies is a false solution, so stop the run with an error that names it
  let rails = 0
  foreach node outp outn sum_p sum_n s1out_p s1out_n s1_p s1_n
    let rails = rails + (v($node) lt -0.1) + (v($node) gt supply + 0.1)
  end
  if rails > 0
    let stop = the_operating_point_left_the_supplies
  end

  let outputs[index] = v(s1out_p) - v(s1out_n)
  if index = 0
    let idd = -1e6 * i(vdd3)
    let second_p = 1e6 * i(vsecond_p)
    let second_n = 1e6 * i(vsecond_n)
    let second_least = (second_p + second_n - abs(second_p - second_n)) / 2
    let second_most = (second_p + second_n + abs(second_p - second_n)) / 2
    let cm_error = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
    let offset = 1e3 * (v(outp) - v(outn)) / noise_gain
  end
  let index = index + 1
end
let small_gain = (outputs[0] - outputs[1]) / (drives[0] - drives[1])
let large_gain = (outputs[2] - outputs[3]) / (drives[2] - drives[3])
let compression = db(large_gain / small_gain)

setplot const
print idd second_least second_most cm_error offset compression
.endc
.end
