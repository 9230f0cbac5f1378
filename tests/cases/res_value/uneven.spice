* 2R with two units in parallel from A to M and two in series from M to B
.subckt resarray_2r A M B VSS
XA1 A M VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XA2 M A VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XB1 M N VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XB2 B N VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
.ends
