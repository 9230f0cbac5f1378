* NMOS output sink of the main amplifier's class-A stage, 1:8, each 10/2 um unit two 5/2 um fingers, in three rows
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_nout IN OUT1 VSS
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
XA9 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA10 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA11 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA12 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA13 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA14 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA15 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XA16 OUT1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2
XD VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 m=6
.ends
