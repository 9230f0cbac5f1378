* holdsw, extracted without wiring capacitance
.subckt holdsw D H G VDD
X0 H G D VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.5
X1 D G H VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.5
.ends holdsw
