* NMOS folding mirror, 1:4:4 with cascodes, 10/4 um fingers in three rows
* The reference's cascode takes its gate from VCR, the outputs' cascodes from VC.
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_nfold IN OUT1 OUT2 VC VCR X1 X2 VSS
XR1 X0 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XR2 X0 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XRC1 IN VCR X0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XRC2 IN VCR X0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA1 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA2 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA3 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA4 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA5 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA6 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA7 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XA8 X1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC1 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC2 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC3 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC4 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC5 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC6 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC7 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XAC8 OUT1 VC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB1 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB2 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB3 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB4 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB5 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB6 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB7 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XB8 X2 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC1 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC2 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC3 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC4 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC5 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC6 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC7 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XBC8 OUT2 VC X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
XD VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 m=6
.ends
