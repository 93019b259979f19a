* Stand-in for the cm_step bench: each section's OTA outputs ring about vcm from 1 us on, by parameters, and
* S3's outputs sit stuck_s3 above vcm
* Each output is driven through 1 ohm from a sine source on vcm, and each bias input takes its current
* through 10 kohm. The summing nodes and each OTA's inner nets in ota_inner are there for the bench's
* guesses.
.subckt if_filter_s1 vdd vss inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4
Vp outp_source vcm sin(0 {ring_s1} 5meg 1u)
Rp outp_source outp 1
Vn outn_source vcm sin(0 {ring_s1} 5meg 1u)
Rn outn_source outn 1
Rinp inp vss 1meg
Rinn inn vss 1meg
Ribias ibias vss 10k
Rsum_p sum_p vss 1meg
Rsum_n sum_n vss 1meg
X0 vss ota_inner
.ends
.subckt if_filter_s2 vdd vss inp inn outp outn vcm ibias_damped ibias_lossless trim0 trim1 trim2 trim3 trim4
Vp outp_source vcm sin(0 {ring_s2} 5meg 1u)
Rp outp_source outp 1
Vn outn_source vcm sin(0 {ring_s2} 5meg 1u)
Rn outn_source outn 1
Vmid_p mid_p_source vcm sin(0 {ring_s2_mid} 5meg 1u)
Rmid_p mid_p_source mid_p 1
Vmid_n mid_n_source vcm sin(0 {ring_s2_mid} 5meg 1u)
Rmid_n mid_n_source mid_n 1
Rinp inp vss 1meg
Rinn inn vss 1meg
Ribias_damped ibias_damped vss 10k
Ribias_lossless ibias_lossless vss 10k
Rdamped_sum_p damped_sum_p vss 1meg
Rdamped_sum_n damped_sum_n vss 1meg
Rlossless_sum_p lossless_sum_p vss 1meg
Rlossless_sum_n lossless_sum_n vss 1meg
X0 vss ota_inner
X8 vss ota_inner
.ends
.subckt if_filter_s3 vdd vss inp inn outp outn vcm ibias_damped ibias_lossless trim0 trim1 trim2 trim3 trim4
Vp outp_source vcm sin({stuck_s3} {ring_s3} 5meg 1u)
Rp outp_source outp 1
Vn outn_source vcm sin({stuck_s3} {ring_s3} 5meg 1u)
Rn outn_source outn 1
Vmid_p mid_p_source vcm sin(0 {ring_s3_mid} 5meg 1u)
Rmid_p mid_p_source mid_p 1
Vmid_n mid_n_source vcm sin(0 {ring_s3_mid} 5meg 1u)
Rmid_n mid_n_source mid_n 1
Rinp inp vss 1meg
Rinn inn vss 1meg
Ribias_damped ibias_damped vss 10k
Ribias_lossless ibias_lossless vss 10k
Rdamped_sum_p damped_sum_p vss 1meg
Rdamped_sum_n damped_sum_n vss 1meg
Rlossless_sum_p lossless_sum_p vss 1meg
Rlossless_sum_n lossless_sum_n vss 1meg
X0 vss ota_inner
X8 vss ota_inner
.ends
.subckt ota_inner vss
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
Rtail tail vss 1meg
Rsink_gate sink_gate vss 1meg
Rmiller_p miller_p vss 1meg
Rmiller_n miller_n vss 1meg
Rsense sense vss 1meg
Rcmfb_sense cmfb_sense vss 1meg
Rcmfb_reference cmfb_reference vss 1meg
Rcmfb_tail cmfb_tail vss 1meg
Rdetect detect vss 1meg
Rhysteresis hysteresis vss 1meg
Rstart start vss 1meg
Rrelease release vss 1meg
.ends
