* An instance that gives its subcircuit one node too few
.subckt pair d1 d2 s
XM0 d1 d2 s s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
.subckt amp vdd vss
X0 vdd vss pair
.ends
