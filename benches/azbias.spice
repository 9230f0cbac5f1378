* BIAS
* A replica of the sizing deck's constant-gm core sets node s, 1 at tt, and
* every bias current follows it as the bias block's mirrors will. Its resistor
* is two units of 2R, as resarray_bias is. The replica runs from a copy of the
* supply, so that the bench's supply current leaves it out.
.param icore_tt=10.830u
ebias vddb 0 vdd 0 1
xbn1 bxd bx 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=8
xbn2 by bx brs 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=64
vcore brs brb 0
xbr1 brb brm 0 sky130_fd_pr__res_high_po_2p85 l=33.8
xbr2 brm 0 0 sky130_fd_pr__res_high_po_2p85 l=33.8
xbp1 by by vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=2
xbp2 bxd by vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=2
vbx bxd bx 0
.nodeset v(bx)=0.8 v(by)={vdd-1.3}
bscale s 0 v={i(vcore)/icore_tt}
