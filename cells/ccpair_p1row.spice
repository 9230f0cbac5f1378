* PMOS pair in one row, split sources, 8 fingers of 5/1 a side and two dummies at each end
* One instance a finger, so that every finger draws its own mismatch
.subckt ccpair_p1row DA DB GA GB SA SB VDD
XA1 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XA2 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XA3 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XA4 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XA5 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XA6 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XA7 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XA8 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB1 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB2 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB3 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB4 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB5 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB6 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB7 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB8 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 m=4
.ends
