* Stand-in for the ac and dc benches: one pole of rpole and 20 pF plus 0.5 pF a code, switched in by the trim pins
.subckt standin_ota mid vss
Rfirst_p first_p mid 1meg
Rfirst_n first_n mid 1meg
Rfirst_cm first_cm mid 1meg
Rtail tail mid 1meg
Rsink_gate sink_gate mid 1meg
Rmiller_p miller_p mid 1meg
Rmiller_n miller_n mid 1meg
Rsense sense mid 1meg
Rcmfb_sense cmfb_sense mid 1meg
Rcmfb_reference cmfb_reference mid 1meg
Rcmfb_tail cmfb_tail mid 1meg
Rdetect detect mid 1meg
Rhysteresis hysteresis mid 1meg
Rstart start mid 1meg
Rrelease release mid 1meg
.ends
.subckt standin_lossy mid vss
X0 mid vss standin_ota
Rsum_p sum_p mid 1meg
Rsum_n sum_n mid 1meg
.ends
.subckt standin_biquad mid vss
X0 mid vss standin_ota
X8 mid vss standin_ota
Rdamped_sum_p damped_sum_p mid 1meg
Rdamped_sum_n damped_sum_n mid 1meg
Rlossless_sum_p lossless_sum_p mid 1meg
Rlossless_sum_n lossless_sum_n mid 1meg
Vmid_p mid_p mid {mid_offset}
Vmid_n mid_n mid 0
.ends
.subckt if_filter vdd vss inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4
.param cfixed = 20p
.param cstep = 0.5p

* the inner OTA outputs and nodes that the benches read
Vs1p s1_outp mid 0
Vs1n s1_outn mid 0
Vs2p s2_outp mid 0
Vs2n s2_outn mid 0
X0 mid vss standin_lossy
X2 mid vss standin_biquad
X4 mid vss standin_biquad

* the pole and its capacitors, each bit's switched in by a conductance of 1 S when its pin lies over 0.9 V
Ein drive vss inp inn 1
Rpole drive node {rpole}
Cfixed node vss {cfixed}
Bswitch0 node bit0 i = v(node, bit0) * (v(trim0) > 0.9 ? 1 : 1e-12)
Cbit0 bit0 vss {1 * cstep}
Rbit0 bit0 vss 1g
Bswitch1 node bit1 i = v(node, bit1) * (v(trim1) > 0.9 ? 1 : 1e-12)
Cbit1 bit1 vss {2 * cstep}
Rbit1 bit1 vss 1g
Bswitch2 node bit2 i = v(node, bit2) * (v(trim2) > 0.9 ? 1 : 1e-12)
Cbit2 bit2 vss {4 * cstep}
Rbit2 bit2 vss 1g
Bswitch3 node bit3 i = v(node, bit3) * (v(trim3) > 0.9 ? 1 : 1e-12)
Cbit3 bit3 vss {8 * cstep}
Rbit3 bit3 vss 1g
Bswitch4 node bit4 i = v(node, bit4) * (v(trim4) > 0.9 ? 1 : 1e-12)
Cbit4 bit4 vss {16 * cstep}
Rbit4 bit4 vss 1g

* outputs about vdd/2, outp offset from its place by offset, and the supply current through rsupply
Ep outp_pole mid node vss 0.5
Voffset outp outp_pole {offset}
En outn mid node vss -0.5
Emid mid vss vdd vss 0.5
Rvdd vdd vss {rsupply}
Ribias ibias vss 10k
.ends
