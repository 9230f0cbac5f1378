* PMOS input pair, split sources, 20 fingers of 10/2 a side in two rows
* One instance a finger, so that every finger draws its own mismatch
.subckt ccpair_pin DA DB GA GB SA SB VDD
XA1 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA2 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA3 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA4 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA5 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA6 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA7 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA8 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA9 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA10 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA11 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA12 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA13 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA14 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA15 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA16 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA17 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA18 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA19 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XA20 DA GA SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB1 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB2 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB3 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB4 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB5 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB6 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB7 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB8 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB9 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB10 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB11 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB12 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB13 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB14 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB15 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB16 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB17 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB18 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB19 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XB20 DB GB SB VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 m=4
.ends
