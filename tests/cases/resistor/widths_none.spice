* a model file with only the generic resistor
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1 l=1
.ends sky130_fd_pr__res_xhigh_po
