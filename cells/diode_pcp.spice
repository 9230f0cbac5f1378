* PMOS bias diode of the load cascode, two 0.84/6 um fingers
* One instance a finger, so that every finger draws its own mismatch
.subckt diode_pcp IN VDD
XR1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=6
XR2 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=6
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=6 m=2
.ends
