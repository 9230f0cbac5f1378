* azamp_main as a flat netlist, before it placed primitives
.subckt azamp_main INP INN OUT AP AN SA SB ITAIL ISINK ICN ICP IAUX IOUT VDD VSS
* INPUT STAGE
XTAIL ITAIL SA SB VDD mirror_ptail
XPAIR DA DB INP INN SA SB VDD ccpair_pin
X2R SA M SB VSS resarray_2r

* AUXILIARY PAIR AND ITS MIRRORS INTO SA AND SB
XAUX ADA ADB AN AP AS VSS ccpair_naux
XTR1 IAUX IAUX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XTA1 AS IAUX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XTA2 AS IAUX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XTA3 AS IAUX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XTA4 AS IAUX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XDA1 ADA ADA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
XDA2 ADA ADA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
XOA1 SA ADA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
XOA2 SA ADA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
XDB1 ADB ADB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
XDB2 ADB ADB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
XOB1 SB ADB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
XOB2 SB ADB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2

* FOLDING SINKS AND CASCODE LOAD
XSINK ISINK O1 FB ICN DA DB VSS mirror_nfold
XLOAD FB O1 ICP LX VDD mirror_pload
XCN ICN ICN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.625 L=4
XCP ICP ICP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.67 L=6

* OUTPUT STAGE
XDR1 OUT O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
XDR2 OUT O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
XOR1 IOUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS1 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS2 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS3 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS4 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS5 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS6 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS7 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
XOS8 OUT IOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2

* MILLER COMPENSATION
* The nulling resistor is one unit of 2R. C_C's bottom plate takes OUT, the
* low-impedance side, so that its parasitic stays off the first stage.
XRZ O1 Z VSS sky130_fd_pr__res_high_po_2p85 l=33.8
XCC Z OUT VSS mimarray_comp
.ends
