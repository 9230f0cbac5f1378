* PMOS input pair, split sources, 20 fingers of 10/2 a side
.subckt ccpair_pin DA DB GA GB SA SB VDD
XA DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 mult=20 m=20
XB DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 mult=20 m=20
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 mult=4 m=4
.ends
