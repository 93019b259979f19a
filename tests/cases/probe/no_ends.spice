* A subcircuit that never closes
.subckt amp vdd vss
XM0 vdd vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
