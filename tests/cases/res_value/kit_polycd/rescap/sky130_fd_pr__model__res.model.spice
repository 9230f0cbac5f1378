* Fixed-width poly resistors of the kit, trimmed to the high_po units
.subckt sky130_fd_pr__res_high_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.69 mult=mult
.ends sky130_fd_pr__res_high_po_0p69

.subckt sky130_fd_pr__res_high_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=2.85 mult=mult
.ends sky130_fd_pr__res_high_po_2p85
