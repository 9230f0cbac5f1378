* Resistor models of the kit, trimmed to the 300 Ohm/sq poly resistor
.param   tc1sky130_fd_pr__res_generic_pobody= 0.514e-3
.param   tc2sky130_fd_pr__res_generic_pobody= 0.122e-5

.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1

* parameter values:
+ 
.param  rbody_dw = {-0.001+sw_polycd*2e6}
+ rhead_ps = 345.8312
+ num_con_row = {max(floor(0.5+(w-0.33)/0.36),1)}
* resistance. The max() for exception due to exception spacing when w<0.69
+ weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}
+ leff = {l+0.247}

rhead r0 rb rhead_model w = {weff+0.1558} l = 1
rbody rb r1 rbody_model w = {weff} l = {leff}

xc0 r0 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5

.model rhead_model r 
+ rsh = {rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}

.model rbody_model r 
+ rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30

.ends sky130_fd_pr__res_high_po
