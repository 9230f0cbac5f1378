.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ mulu0 = {1+0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model phv_model pmos level = 54
.ends sky130_fd_pr__pfet_g5v0d10v5
