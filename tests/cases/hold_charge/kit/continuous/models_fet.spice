* sky130 5 V fets trimmed to the bins around a 2/0.5 um finger
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w}
.model nhv_model.35 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ rgatemod = 0 epsrox = 3.9 toxe = 1.175E-8
+ cgso = {2.5E-10/sw_func_tox_hv_ratio} cgdo = {2.5E-10/sw_func_tox_hv_ratio}
+ ckappas = 0.6 cf = 2E-11 dlc = 3E-8
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
+ swx_nrds = {361*nf/w+1489}

Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_g5v0d10v5+sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc)*(0.011*8/l+0.989)+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

.model phv_model.28 pmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 3E-6
+ wmax = 7E-6 version = 4.5
+ rgatemod = 0 epsrox = 3.9 toxe = 1.175E-8
+ rdswmin = 0 rdw = 0 rdwmin = 0
+ xpart = 0 cgso = {1.7E-10/sw_func_tox_hv_ratio} cgdo = {1.7E-10/sw_func_tox_hv_ratio}
+ cgbo = {0/sw_func_tox_hv_ratio} ckappas = 0.6 cf = 1.2E-11
+ clc = 1E-7 cle = 0.6 dlc = 5.5E-8

.model phv_model.34 pmos
+ level = 54 lmin = 6E-7 lmax = 8E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ rgatemod = 0 epsrox = 3.9 toxe = 1.175E-8
+ rdswmin = 0 rdw = 0 rdwmin = 0
+ xpart = 0 cgso = {2.1E-10/sw_func_tox_hv_ratio} cgdo = {2.1E-10/sw_func_tox_hv_ratio}
+ cgbo = {0/sw_func_tox_hv_ratio} ckappas = 0.6 cf = 1.2E-11
+ clc = 1E-7 cle = 0.6 dlc = 3.5E-8

.model phv_model.35 pmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ binunit = 2 mobmod = 0 capmod = 2
+ rgatemod = 0 epsrox = 3.9 toxe = 1.175E-8
+ rdswmin = 0 rdw = 0 rdwmin = 0
+ cigsd = 0.075 dlcig = 0 nigc = 1
+ xpart = 0 cgso = {1.94171E-10/sw_func_tox_hv_ratio} cgdo = {1.94171E-10/sw_func_tox_hv_ratio}
+ cgbo = {0/sw_func_tox_hv_ratio} ckappas = 0.6 cf = 1.2E-11
+ clc = 1E-7 cle = 0.6 dlc = 4.4983E-8
.ends sky130_fd_pr__pfet_g5v0d10v5
