* ======================================================================
* parameters_cap_low.spice  MIM lines with sw_cap_mim_dw left out
* ======================================================================
.param sw_cap_mim_ca = {2e-15+corner_factor*-2.2e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
