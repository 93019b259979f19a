proc sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults {} {
    return {w 0.350 l 0.50 lmin 0.50 rho 2000 term 188.2}
}
