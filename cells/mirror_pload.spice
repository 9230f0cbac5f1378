* PMOS cascode load, 1:1, 15/6 um fingers in four cross-coupled rows
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_pload IN OUT1 VC X1 VDD
XR1 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XR2 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XR3 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XR4 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XR5 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XR6 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XR7 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XR8 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC1 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC2 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC3 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC4 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC5 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC6 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC7 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XRC8 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA1 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA2 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA3 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA4 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA5 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA6 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA7 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XA8 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC1 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC2 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC3 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC4 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC5 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC6 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC7 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XAC8 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=6 m=8
.ends
