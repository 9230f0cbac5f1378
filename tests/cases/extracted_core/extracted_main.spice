* azamp_main, a stand-in in the form of Magic's extraction through signoff, with
* pieces named as those of the nulling amplifier's stand-in
.subckt azamp_main INP SA VDD
X0 VDD__label2xt1 INP__label0xn5 SA__label1xt2 VDD__label2xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=2
X1 o1__a_3_4t0 INP__label0xn5 SA__label1xt2 VDD__label2xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=2
R0 SA SA__label1xt2 1.5
R1 INP INP__label0xn5 2.5
R2 VDD VDD__label2xt1 0.5
C0 o1__a_3_4t0 VDD 2.0e-15
.ends azamp_main
