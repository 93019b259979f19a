* Stand-in for the cm_step bench: each section's OTA outputs ring about vcm from 1 us on, by parameters
* Each output is driven through 1 ohm from a sine source on vcm, and each bias input takes its current
* through 10 kohm
.subckt if_filter_s1 vdd vss inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4
Vp outp_source vcm sin(0 {ring_s1} 5meg 1u)
Rp outp_source outp 1
Vn outn_source vcm sin(0 {ring_s1} 5meg 1u)
Rn outn_source outn 1
Rinp inp vss 1meg
Rinn inn vss 1meg
Ribias ibias vss 10k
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
.ends
.subckt if_filter_s3 vdd vss inp inn outp outn vcm ibias_damped ibias_lossless trim0 trim1 trim2 trim3 trim4
Vp outp_source vcm sin(0 {ring_s3} 5meg 1u)
Rp outp_source outp 1
Vn outn_source vcm sin(0 {ring_s3} 5meg 1u)
Rn outn_source outn 1
Vmid_p mid_p_source vcm sin(0 {ring_s3_mid} 5meg 1u)
Rmid_p mid_p_source mid_p 1
Vmid_n mid_n_source vcm sin(0 {ring_s3_mid} 5meg 1u)
Rmid_n mid_n_source mid_n 1
Rinp inp vss 1meg
Rinn inn vss 1meg
Ribias_damped ibias_damped vss 10k
Ribias_lossless ibias_lossless vss 10k
.ends
