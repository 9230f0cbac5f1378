* a core that already holds a net of the name a promoted piece of azamp_null takes
.subckt azamp_core INP VDD main_sa null_sa
XMAIN INP main_sa VDD azamp_main
XNULL INP null_sa VDD azamp_null
R1 null_sa null_sa__xnull_label1xt2 1
.ends
.subckt azamp_main INP SA VDD
XP1 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
.ends
.subckt azamp_null INP SA VDD
XP1 d INP SA VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
.ends
