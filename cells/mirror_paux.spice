* PMOS mirror of the auxiliary pair, 1:1, 2.5/2 um fingers in one row
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_paux IN OUT1 VDD
XR1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XR2 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XR3 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XR4 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XA1 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XA2 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XA3 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XA4 OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=2 m=2
.ends
