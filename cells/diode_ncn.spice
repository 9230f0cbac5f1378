* NMOS bias diode of the folding cascode, two 0.5/6.4 um fingers
* One instance a finger, so that every finger draws its own mismatch
.subckt diode_ncn IN VSS
XR1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=6.4
XR2 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=6.4
XD VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=6.4 m=2
.ends
