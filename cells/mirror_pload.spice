* PMOS cascode load, 1:1, 25/5 um fingers in two cross-coupled rows
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_pload IN OUT1 VC X1 VDD
XR1 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XR2 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XR3 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XR4 X0 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XRC1 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XRC2 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XRC3 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XRC4 IN VC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XA1 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XA2 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XA3 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XA4 X1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XAC1 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XAC2 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XAC3 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XAC4 OUT1 VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=25 L=5 m=4
.ends
