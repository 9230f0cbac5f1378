* a core holding the schematic azamp_main and azamp_null once each
.subckt azamp_core INP VDD main_sa null_sa
XMAIN INP main_sa VDD azamp_main
XNULL INP null_sa VDD azamp_null
.ends
.subckt azamp_main INP SA VDD
XP1 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XP2 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
.ends
.subckt azamp_null INP SA VDD
XP1 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
XP2 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
.ends
