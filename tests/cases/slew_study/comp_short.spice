* mimarray_comp with one unit short
* Top plate first. One instance a unit, so that every unit draws its own mismatch
.subckt mimarray_comp T B VSS
XC1 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC2 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC3 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC4 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC5 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC6 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC7 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC8 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC9 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC10 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC11 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC12 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC13 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC14 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC15 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC16 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC17 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC18 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC19 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC20 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC21 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC22 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC23 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC24 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC25 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC26 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC27 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC28 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC29 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC30 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC31 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC32 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC33 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC34 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC35 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC36 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC37 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XC38 T B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD1 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD2 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD3 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD4 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD5 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD6 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD7 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD8 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD9 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD10 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD11 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD12 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD13 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD14 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD15 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD16 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD17 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD18 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD19 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD20 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD21 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD22 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD23 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD24 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD25 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD26 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD27 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD28 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD29 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD30 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD31 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD32 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD33 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD34 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD35 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD36 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
.ends
