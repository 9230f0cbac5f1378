* Global parameters of the kit, trimmed
.option scale=1.0u

.param
+ sw_tox_lv_nom = 4.148E-09
+ sw_tox_hv_nom = 11.60E-09

.param
* Separate Tox Corners from Monte Carlo for fet ff and ss
+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}
+ sw_tox_hv = {sw_tox_hv_corner+sw_tox_hv_mc}
+ sw_func_tox_lv_ratio = {sw_tox_lv/sw_tox_lv_nom}
+ sw_func_tox_hv_ratio = {sw_tox_hv/sw_tox_hv_nom}

.param
+ sw_mm_tox_hv = {5.800e-03*sw_tox_hv_nom} ;  116A gate oxide
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT, estimated, was zero

.param
+ sw_tox_lv_mc = 0
+ sw_tox_hv_mc = 0
