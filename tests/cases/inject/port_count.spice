.subckt pair D G S
X0 D G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
.ends
.subckt core VDD VSS INP
X1 main_sa INP pair
.ends
