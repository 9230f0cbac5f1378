.subckt core VDD VSS INP
X0 main_sa INP d VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
.ends
.subckt core VDD VSS INP
.ends
