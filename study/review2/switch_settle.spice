Held node on 20 pF charged through the hold switch from 2.25 V

.include corner.spice

* HOLD SWITCH
.subckt holdsw a b g w
xf1 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
xf2 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
xf3 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
xf4 a g b w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
.ends

* SUPPLY AND GATE
* The gate falls at 1 us and the phase runs 50 us from there.
vdd vdd 0 {vsup}
vg g 0 pulse({vsup} 0 1u 10n 10n 1 2)

* FOUR TARGETS
vt1 t1 0 1.95
xs1 t1 h1 g vdd holdsw
c1 h1 0 20p

vt2 t2 0 2.55
xs2 t2 h2 g vdd holdsw
c2 h2 0 20p

vt3 t3 0 1.60
xs3 t3 h3 g vdd holdsw
c3 h3 0 20p

vt4 t4 0 1.40
xs4 t4 h4 g vdd holdsw
c4 h4 0 20p

.ic v(h1)=2.25 v(h2)=2.25 v(h3)=2.25 v(h4)=2.25

* Tight tolerances and a low gmin, because the figure of interest is a 10 uV
* error on a node that only the switch drives.
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 gmin=1e-15

.control
tran 10n 51u 0 20n
wrdata hold.dat v(h1) v(h2) v(h3) v(h4)

meas tran end_1v95 find v(h1) at=51u
meas tran end_2v55 find v(h2) at=51u
meas tran end_1v60 find v(h3) at=51u
meas tran end_1v40 find v(h4) at=51u

* SETTLING TO 10 UV AFTER THE GATE EDGE
let error_1v95 = v(h1) - 1.95
let error_2v55 = v(h2) - 2.55
meas tran reach_1v95 when error_1v95=10u fall=1
meas tran reach_2v55 when error_2v55=-10u rise=1
let settle_1v95 = reach_1v95 - 1u
let settle_2v55 = reach_2v55 - 1u
print settle_1v95 settle_2v55
quit
.endc

.end
