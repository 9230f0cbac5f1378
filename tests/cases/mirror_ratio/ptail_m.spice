* PMOS tail mirror drawn as multiples, 1:4 with 6/6 um fingers
.subckt mirror_ptail IN OUT1 OUT2 VDD
XR IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6 m=2
XA OUT1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=6 m=4
XB OUT2 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6 m=8
XD VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6 m=2
.ends
