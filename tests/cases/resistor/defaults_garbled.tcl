proc sky130::sky130_fd_pr__res_xhigh_po_1p41_defaults {} {
    return {w 1.410 l 2.00 lmin 0.50 rho two_thousand term 188.2}
}
