* NMOS bias diode of the folding cascode, two 0.62/7.9 um fingers, with the old
* 0.625/4 um device's Vgs within 3 mV (design review C13, study/diodes)
* One instance a finger, so that every finger draws its own mismatch
.subckt diode_ncn IN VSS
XR1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.62 L=7.9
XR2 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.62 L=7.9
XD VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.62 L=7.9 m=2
.ends
