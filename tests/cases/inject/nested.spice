* Two amplifiers of one pair cell, nested as the schematic of azamp_core nests them
.subckt pair DA DB GA GB SA SB VDD
XA1 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA2 SA GA DA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB1 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB2 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 m=2
.ends
.subckt amp INP INN OUT SA SB VDD VSS
XPAIR DA DB INP INN SA SB VDD pair
R1 SA SB 2k
C1 DA 0 1p
XLOAD DA OUT
+ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
.ends
.subckt core VDD VSS INP INN OUT
XMAIN INP INN OUT main_sa main_sb VDD VSS amp
XNULL INP null_inn null_out null_sa null_sb VDD VSS amp
.ends
