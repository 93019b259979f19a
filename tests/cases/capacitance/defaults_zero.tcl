proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {
    return {w 2.00 l 2.00 val 8.0 carea 2.00 cperi 0.19 class capacitor \
		lmin 2.00 wmin 0 lmax 30.0 wmax 30.0}
}
