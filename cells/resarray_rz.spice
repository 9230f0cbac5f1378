* Miller nulling resistor of the main amplifier, one 4 kOhm unit, the unit of 2R
.subckt resarray_rz A B VSS
XA1 A B VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
.ends
