* Bias resistor, two 4 kOhm units in series, the unit of 2R
.subckt resarray_bias A B VSS
X1 A N VSS sky130_fd_pr__res_high_po_2p85 l=33.8
X2 N B VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
.ends
