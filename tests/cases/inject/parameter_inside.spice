.subckt core VDD VSS INP
.param w=10
X0 main_sa INP d VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l=2
.ends
