* 2R of an internal amplifier, two 1 kOhm halves A-M and B-M, each four 4 kOhm units in parallel
* One instance a unit, so that every unit draws its own mismatch
.subckt resarray_2r A M B VSS
XA1 A M VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XA2 A M VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XA3 A M VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XA4 A M VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XB1 B N VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XB2 B N VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XB3 B N VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XB4 B N VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=33.8
.ends
