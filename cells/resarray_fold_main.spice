* Folding cascode bias of the main amplifier, six 2.85/31.5 um units in series
* It carries the sinks' reference current from the reference's cascode gate to
* the mirror gates, which sets the reference's drain one I R over its cascode's Vgs.
.subckt resarray_fold_main A B VSS
X1 A N1 VSS sky130_fd_pr__res_high_po_2p85 l=31.5
X2 N1 N2 VSS sky130_fd_pr__res_high_po_2p85 l=31.5
X3 N2 N3 VSS sky130_fd_pr__res_high_po_2p85 l=31.5
X4 N3 N4 VSS sky130_fd_pr__res_high_po_2p85 l=31.5
X5 N4 N5 VSS sky130_fd_pr__res_high_po_2p85 l=31.5
X6 N5 B VSS sky130_fd_pr__res_high_po_2p85 l=31.5
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=31.5
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=31.5
.ends
