* a core holding azamp_null twice
.subckt azamp_core INP VDD null_sa
XNULL INP null_sa VDD azamp_null
XNULL2 INP null_sa VDD azamp_null
.ends
.subckt azamp_null INP SA VDD
XP1 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XP2 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
.ends
