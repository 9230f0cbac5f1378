* Folding cascode bias of the nulling amplifier, seven 4 kOhm units in series, the unit of 2R
* It carries the sinks' reference current from the reference's cascode gate to
* the mirror gates, which sets the reference's drain one I R over its cascode's Vgs.
.subckt resarray_fold_null A B VSS
X1 A N1 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X2 N1 N2 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X3 N2 N3 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X4 N3 N4 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X5 N4 N5 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X6 N5 N6 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X7 N6 B VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
.ends
