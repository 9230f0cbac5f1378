* Cascode bias resistor, four 4 kOhm units in series, the unit of 2R
* It sits between the folding sinks' output cascode gates and their reference's
* cascode gate.
.subckt resarray_cas A B VSS
X1 A N1 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X2 N1 N2 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X3 N2 N3 VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X4 N3 B VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
.ends
