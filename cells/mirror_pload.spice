* PMOS cascode load, 1:1, 10/6 um fingers in two cross-coupled rows
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_pload IN OUT1 VC X1 VDD
XR1 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XR2 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XR3 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XR4 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XRC1 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XRC2 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XRC3 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XRC4 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XA1 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XA2 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XA3 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XA4 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XAC1 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XAC2 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XAC3 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XAC4 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=6 m=4
.ends
