Folding sink mirror, reference and two sinks at 125 uA

.include corner.spice

* SINK
.subckt sink d g
xf1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
xf2 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
xf3 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
xf4 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
xf5 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
xf6 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
xf7 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
xf8 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1
.ends

* REFERENCE AND TWO SINKS
vdd vdd 0 {vsup}
iref vdd g 125u
xref g g sink
va da 0 1.0
xa da g sink
vb db 0 1.0
xb db g sink

.control
op
let ia = -i(va)
let ib = -i(vb)
let mirror_pct = 100 * (ia / 125u - 1)
let sinks_pct = 100 * (ia / ib - 1)
let gm = @m.xa.xf1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_id = gm / @m.xa.xf1.msky130_fd_pr__nfet_g5v0d10v5[id]
print ia ib mirror_pct sinks_pct gm_id
quit
.endc

.end
