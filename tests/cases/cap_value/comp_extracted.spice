* mimarray_comp, extracted by Magic
.subckt mimarray_comp T B VSS
X0 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X1 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X2 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X3 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X4 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X5 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X6 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X7 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X8 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X9 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X10 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X11 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X12 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X13 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X14 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X15 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X16 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X17 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X18 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X19 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X20 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X21 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X22 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X23 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X24 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X25 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X26 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X27 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X28 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X29 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X30 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X31 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X32 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X33 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X34 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X35 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X36 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X37 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X38 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X39 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X40 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X41 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X42 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X43 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X44 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X45 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X46 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X47 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X48 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X49 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X50 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X51 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X52 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X53 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X54 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X55 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X56 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X57 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X58 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X59 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X60 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X61 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X62 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X63 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X64 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X65 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X66 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X67 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X68 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X69 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X70 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X71 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X72 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X73 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X74 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X75 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X76 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X77 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X78 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X79 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X80 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X81 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X82 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X83 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X84 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X85 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X86 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X87 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X88 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X89 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X90 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X91 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X92 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X93 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X94 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X95 T B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
Cw0 B T 9.6093e-13
Cw1 B VSS 2.6704e-13
Cw2 T VSS 3.76105e-14
.ends mimarray_comp
