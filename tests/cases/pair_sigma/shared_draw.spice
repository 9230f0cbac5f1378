* PMOS input pair whose fingers carry m alone
.subckt ccpair_pin DA DB GA GB SA SB VDD
XA DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 m=20
XB DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 m=20
.ends
