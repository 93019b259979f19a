* filter supply current and output offset at the operating point

* The inputs sit at vdd/2 and the trim pins at code 10, the design code's nominal code. The
* reference current comes from its own source, so idd is the current into the block's vdd pin.
.param code = 10
.param vcm = {vdd / 2}
.csparam supply = {vdd}

Vdd vdd 0 {vdd}
Vblock vdd block_vdd 0
Ibias vdd ibias 10u
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Xdut block_vdd 0 inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 if_filter
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

.include $ROOT/benches/filter_nodesets.inc

.control
set num_threads=1

* figures in mA and mV
let idd = 0
let vos = 0
op

* An OTA output far from vcm is a false or dead solution, so stop the run with an error that names it
let stuck = 0
foreach node outp outn xdut.s1_outp xdut.s1_outn xdut.s2_outp xdut.s2_outn xdut.x2.mid_p xdut.x2.mid_n xdut.x4.mid_p xdut.x4.mid_n
  let stuck = stuck + (abs(v($node) - supply / 2) gt 0.2)
end
if stuck > 0
  let stop = an_ota_output_lies_far_from_vcm
end

let idd = 1e3 * i(vblock)
let vos = 1e3 * (v(outp) - v(outn))
setplot const
print idd vos
.endc
.end
