* tt corner of the kit, trimmed
.param sw_tox_hv_corner = {1.16e-08+corner_factor*0.0}
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
