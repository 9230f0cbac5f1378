* PMOS output driver of the main amplifier's class-A stage, two 10/1 um fingers, gate G from the first stage
* One instance a finger, so that every finger draws its own mismatch
.subckt mirror_pdrv G D VDD
XR1 D G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
XR2 D G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 m=2
.ends
