Body effect of the input pair device with its well at the supply

.include corner.spice

vdd vdd 0 {vsup}
vg g 0 {vsup/2}
vdr d 0 1.0
itail vdd s 60u
xm1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=1

.control
op
let vsb = v(vdd) - v(s)
let gm = @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmbs = @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let eta = gmbs / gm
print vsb gm gmbs eta
quit
.endc

.end
