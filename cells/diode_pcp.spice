* PMOS bias diode of the load cascode, two 1.58/11.16 um fingers, with the old
* 1.67/6 um device's Vsg within 2.2 mV (design review C13, study/diodes)
* One instance a finger, so that every finger draws its own mismatch
.subckt diode_pcp IN VDD
XR1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.58 L=11.16
XR2 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.58 L=11.16
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.58 L=11.16 m=2
.ends
