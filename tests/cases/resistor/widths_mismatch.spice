* a fixed-width resistor whose width disagrees with its name
.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=1.42 mult=mult
.ends sky130_fd_pr__res_xhigh_po_1p41
