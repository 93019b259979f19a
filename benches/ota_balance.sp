* ota capacitance of each net of its three pairs at the operating point

* Each copy of the OTA runs at its operating point, its outputs fed back to its inputs through
* chokes at DC. The measured net is driven by 1 A at 1 MHz, and the inputs, outputs, first-stage
* outputs and both common-mode nodes are each held at AC ground by 1 uF. No gain then acts on the
* driven net, so the imaginary part of its admittance is its capacitance.
.param vcm = {vdd / 2}
.param hold = 1u
.param choke = 1e6

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* one OTA with its bias and DC feedback
.subckt balance_copy inp inn outp outn first_p first_n first_cm sense vdd vcm
Ibias vdd ibias 10u
Xota vdd 0 inp inn outp outn vcm ibias first_p first_n first_cm sense ota_nodes
Lfeed_p outn inp {choke}
Lfeed_n outp inn {choke}

* Start Newton near the live solution. Without these guesses the six copies' operating point at
* ss_cold went through gmin and source stepping for four minutes and overflowed.
.nodeset v(inp)={vcm} v(inn)={vcm} v(outp)={vcm} v(outn)={vcm} v(sense)={vcm}
+ v(first_p)={vdd - 0.78} v(first_n)={vdd - 0.78} v(first_cm)={vdd - 0.78}
.ends

* drive inp
Iinp 0 d_inp dc 0 ac 1
Xinp d_inp a1 a2 a3 a4 a5 a6 a7 vdd vcm balance_copy
Ca1 a1 0 {hold}
Ca2 a2 0 {hold}
Ca3 a3 0 {hold}
Ca4 a4 0 {hold}
Ca5 a5 0 {hold}
Ca6 a6 0 {hold}
Ca7 a7 0 {hold}

* drive inn
Iinn 0 d_inn dc 0 ac 1
Xinn b0 d_inn b2 b3 b4 b5 b6 b7 vdd vcm balance_copy
Cb0 b0 0 {hold}
Cb2 b2 0 {hold}
Cb3 b3 0 {hold}
Cb4 b4 0 {hold}
Cb5 b5 0 {hold}
Cb6 b6 0 {hold}
Cb7 b7 0 {hold}

* drive first_p
Ifirst_p 0 d_first_p dc 0 ac 1
Xfirst_p c0 c1 c2 c3 d_first_p c5 c6 c7 vdd vcm balance_copy
Cc0 c0 0 {hold}
Cc1 c1 0 {hold}
Cc2 c2 0 {hold}
Cc3 c3 0 {hold}
Cc5 c5 0 {hold}
Cc6 c6 0 {hold}
Cc7 c7 0 {hold}

* drive first_n
Ifirst_n 0 d_first_n dc 0 ac 1
Xfirst_n e0 e1 e2 e3 e4 d_first_n e6 e7 vdd vcm balance_copy
Ce0 e0 0 {hold}
Ce1 e1 0 {hold}
Ce2 e2 0 {hold}
Ce3 e3 0 {hold}
Ce4 e4 0 {hold}
Ce6 e6 0 {hold}
Ce7 e7 0 {hold}

* drive outp
Ioutp 0 d_outp dc 0 ac 1
Xoutp f0 f1 d_outp f3 f4 f5 f6 f7 vdd vcm balance_copy
Cf0 f0 0 {hold}
Cf1 f1 0 {hold}
Cf3 f3 0 {hold}
Cf4 f4 0 {hold}
Cf5 f5 0 {hold}
Cf6 f6 0 {hold}
Cf7 f7 0 {hold}

* drive outn
Ioutn 0 d_outn dc 0 ac 1
Xoutn g0 g1 g2 d_outn g4 g5 g6 g7 vdd vcm balance_copy
Cg0 g0 0 {hold}
Cg1 g1 0 {hold}
Cg2 g2 0 {hold}
Cg4 g4 0 {hold}
Cg5 g5 0 {hold}
Cg6 g6 0 {hold}
Cg7 g7 0 {hold}

.control
set num_threads=1
let fmeas = 1e6
ac lin 1 $&fmeas $&fmeas

* capacitance in fF from the imaginary part of the admittance
let scale = 1e15 / (2 * pi * fmeas)
let c_inp = scale * imag(1 / v(d_inp))
let c_inn = scale * imag(1 / v(d_inn))
let c_first_p = scale * imag(1 / v(d_first_p))
let c_first_n = scale * imag(1 / v(d_first_n))
let c_outp = scale * imag(1 / v(d_outp))
let c_outn = scale * imag(1 / v(d_outn))

* mismatch of each pair in percent
let input_mismatch = 100 * (c_inp / c_inn - 1)
let first_mismatch = 100 * (c_first_p / c_first_n - 1)
let output_mismatch = 100 * (c_outp / c_outn - 1)
print c_inp c_inn c_first_p c_first_n c_outp c_outn input_mismatch first_mismatch output_mismatch
.endc
.end
