* made-up process parameters
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.000135} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
