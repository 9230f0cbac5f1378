* Hold switch, two 2/0.5 um fingers with the held diffusion between them
.subckt holdsw D H G VDD
XA D G H VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 AD=0.57 PD=4.57 AS=0.28 PS=2.28
XB D G H VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 AD=0.57 PD=4.57 AS=0.28 PS=2.28
.ends
