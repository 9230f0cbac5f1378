* PMOS bias diode of the load cascode, two 3.9/11.16 um fingers
* Its Vsg at ICP sets the load's drains inside the diode side's window at the
* corners, crossings and 150 C point (doc/azamp.rst, Cascode bias).
* One instance a finger, so that every finger draws its own mismatch
.subckt diode_pcp IN VDD
XR1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3.9 L=11.16
XR2 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3.9 L=11.16
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3.9 L=11.16 m=2
.ends
