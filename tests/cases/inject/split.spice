* A flat core as Magic extracts it, with nets split into NET__* pieces
.subckt core VDD VSS INP INN OUT
X0 main_sa__label3xt1 INP__label1xt2 XMAIN_DA VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=2.85 ps=20.57 w=10 l=2
X1 XMAIN_DA INP main_sa__label3xt5 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=2.85 ps=20.57 w=10 l=2
X2 null_sa__label4xt0 INP__label1xt9 XNULL_DA VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X3 main_sb INP XMAIN_DB VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X4 main_sa INPX XMAIN_DA VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X5 main_sa_extra INP XMAIN_DA VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X6 main_sa INP XMAIN_DA VSS sky130_fd_pr__res_high_po_2p85 l=33.8
Rw0 INP INP__label1xt2 12.5
Rw1 main_sa main_sa__label3xt1 3.1
C0 main_sa VSS 1.2f
.ends core
