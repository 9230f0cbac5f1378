* holdsw, extracted by Magic
.subckt holdsw D H G VDD
X0 H__label1xt0 G__label2xt1 D__label0xt0 VDD__label3xt0 sky130_fd_pr__pfet_g5v0d10v5 pd=2.28 as=0.57 ps=4.57 w=2 l=0.5
X1 D__label0xt1 G__label2xt0 H__label1xt1 VDD__label3xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.5
Rw0 H H__label1xn0 100.758
Rw1 H__label1xn0 H__label1xt0 13.3705
Rw2 H__label1xn0 H__label1xt1 13.3705
Rw13 G G__label2xn3 110.459
Cw1 D__label0xn11 H__label1xn0 1.004e-16
Cw7 D__label0xn6 H__label1xt0 1.004e-16
Cw12 G__label2xn3 H__label1xn0 4.4225e-17
Cw18 G__label2xt0 H__label1xt0 4.4225e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends holdsw
