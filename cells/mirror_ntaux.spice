* NMOS tail of the auxiliary pair, 1:4, 5/2 um fingers in one row
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_ntaux IN OUT1 VSS
XR1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XR2 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA1 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA2 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA3 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA4 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA5 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA6 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA7 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA8 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XD VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 m=2
.ends
