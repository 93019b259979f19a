* MiM parameters at a high corner
.param sw_fox_cap = {1.0+corner_factor*0.1} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,0.0475,1)
.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
