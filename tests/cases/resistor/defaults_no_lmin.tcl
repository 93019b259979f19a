proc sky130::sky130_fd_pr__res_xhigh_po_1p41_defaults {} {
    return {w 1.410 l 2.00 m 1 nx 1 wmin 1.410 class resistor \
		rho 2000 val 2836.900 dummy 0 dw 0.0 term 188.2}
}
