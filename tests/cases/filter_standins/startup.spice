* Stand-in for the startup bench: OTA outputs set in time by parameters, with no circuit behind them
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
.subckt standin_biquad vdd vss mid cm=0 diff=0 ring=0
X0 mid vss standin_ota
X8 mid vss standin_ota
Rdamped_sum_p damped_sum_p mid 1meg
Rdamped_sum_n damped_sum_n mid 1meg
Rlossless_sum_p lossless_sum_p mid 1meg
Rlossless_sum_n lossless_sum_n mid 1meg
* the ring reaches the outputs through 1 kohm into 0.5 pF, so the truncation-error control sees it
Bmid_p source_p vss v = v(vdd) / 2 + {cm} + {diff} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end}) + {ring} * sin(2 * pi * {ring_frequency} * time)
Bmid_n source_n vss v = v(vdd) / 2 + {cm} - {diff} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end}) + {ring} * sin(2 * pi * {ring_frequency} * time)
Rmid_p source_p mid_p 1k
Rmid_n source_n mid_n 1k
Cmid_p mid_p vss 0.5p
Cmid_n mid_n vss 0.5p
.ends
.subckt if_filter vdd vss inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4
Emid mid vss vdd vss 0.5
X0 mid vss standin_lossy
X2 vdd vss mid standin_biquad cm={cm_s2a} diff={diff_s2a}
X4 vdd vss mid standin_biquad cm={cm_s3a} diff={diff_s3a} ring={ring}
Bs1_outp s1_outp vss v = v(vdd) / 2 + {cm_s1} + {diff_s1} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end})
Bs1_outn s1_outn vss v = v(vdd) / 2 + {cm_s1} - {diff_s1} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end})
Bs2_outp s2_outp vss v = v(vdd) / 2 + {cm_s2b} + {diff_s2b} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end})
Bs2_outn s2_outn vss v = v(vdd) / 2 + {cm_s2b} - {diff_s2b} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end})
Boutp outp vss v = v(vdd) / 2 + {cm_s3b} + {diff_s3b} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end})
Boutn outn vss v = v(vdd) / 2 + {cm_s3b} - {diff_s3b} / 2 * v(vdd) / {vdd} + {move} * (time < {move_end})
Rvdd vdd vss 10k
Ribias ibias vss 10k
.ends
