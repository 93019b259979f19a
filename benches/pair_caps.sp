* ncc_pair_demo capacitance of each net of a pair, pair biased in saturation

.param fmeas = 1e6
.param vgate = {vdd / 2}
.param vsource = {vdd / 2 - 0.5}
.param vdrain = {vdd - 0.4}

* bias rails
Vgate gbias 0 {vgate}
Vsource sbias 0 {vsource}
Vdrain dbias 0 {vdrain}

* one copy of the pair for each measured net, fed by a choke and driven by 1 A
Lga nga gbias 1e6
Iga 0 nga dc 0 ac 1
Xga dbias dbias nga gbias sbias 0 ncc_pair_demo

Lgb ngb gbias 1e6
Igb 0 ngb dc 0 ac 1
Xgb dbias dbias gbias ngb sbias 0 ncc_pair_demo

Lda nda dbias 1e6
Ida 0 nda dc 0 ac 1
Xda nda dbias gbias gbias sbias 0 ncc_pair_demo

Ldb ndb dbias 1e6
Idb 0 ndb dc 0 ac 1
Xdb dbias ndb gbias gbias sbias 0 ncc_pair_demo

.control
set num_threads=1
ac lin 1 1e6 1e6

* capacitance in fF from the imaginary part of the admittance
let c_ga = 1e15 * imag(1 / v(nga)) / (2 * pi * 1e6)
let c_gb = 1e15 * imag(1 / v(ngb)) / (2 * pi * 1e6)
let c_da = 1e15 * imag(1 / v(nda)) / (2 * pi * 1e6)
let c_db = 1e15 * imag(1 / v(ndb)) / (2 * pi * 1e6)
let gate_mismatch = 100 * (c_ga / c_gb - 1)
let drain_mismatch = 100 * (c_da / c_db - 1)
print c_ga c_gb c_da c_db gate_mismatch drain_mismatch
.endc
.end
