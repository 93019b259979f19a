* Drains on outp: a pfet and an nfet with their sources on the body, one of each listed source first,
* and an nfet whose source is off its body
.subckt stage vdd vss outp inp tail
XM0 outp inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
XM1 vdd inp outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
XM2 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XM3 vss inp outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XM4 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
