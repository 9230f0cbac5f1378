Hold switch on-resistance against the passed voltage

.include corner.spice

* HOLD SWITCH
.subckt holdsw a b g w
xf1 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
xf2 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
xf3 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
xf4 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
.ends

* GATE ON, WELL AT THE SUPPLY
vdd vdd 0 {vsup}
vg g 0 0
va a 0 2.25
vd b a 1m
xsw a b g vdd holdsw

.control
dc va 0.8 3.6 0.01
let ron = 1m / abs(i(vd))
wrdata ron.dat ron

meas dc ron_1v60 find ron at=1.60
meas dc ron_1v95 find ron at=1.95
meas dc ron_2v15 find ron at=2.15
meas dc ron_2v25 find ron at=2.25
meas dc ron_2v55 find ron at=2.55
meas dc v_50k when ron=50e3 fall=1
quit
.endc

.end
