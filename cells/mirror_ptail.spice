* PMOS tail mirror, 1:4:4, 6/6 um fingers in three rows
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_ptail IN OUT1 OUT2 VDD
XR1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XR2 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA1 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA2 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA3 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA4 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA5 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA6 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA7 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XA8 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB1 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB2 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB3 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB4 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB5 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB6 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB7 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XB8 OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6 m=6
.ends
