* NMOS auxiliary pair, common source, 4 fingers of 0.5/4 a side in two rows
* One instance a finger, so that every finger draws its own mismatch
.subckt ccpair_naux DA DB GA GB S VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XA2 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XA3 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XA4 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XB1 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XB2 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XB3 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XB4 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4
XD VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4 m=4
.ends
