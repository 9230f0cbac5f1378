* Signal path of the auto-zeroed amplifier: both amplifiers, the switches and the hold capacitors
* Cn sits on the nulling amplifier's inverting auxiliary input and Cm on the main
* amplifier's input that is non-inverting toward OUT, so both loops are negative.
.subckt azamp_core VDD VSS INP INN OUT VREF PHI1N PHI2N
+ MTAIL MSINK MCP MAUX MOUT NTAIL NSINK NCP NAUX
XMAIN INP INN OUT hold_m ref_m main_sa main_sb MTAIL MSINK MCP MAUX MOUT VDD VSS azamp_main
XNULL INP null_inn null_out ref_n hold_n null_sa null_sb NTAIL NSINK NCP NAUX VDD VSS azamp_null
XSW INP INN null_inn null_out hold_n ref_n hold_m ref_m VREF PHI1N PHI2N VDD azamp_switch
XCN hold_n ref_n VSS VSS mimarray_hold
XCM hold_m ref_m VSS VSS mimarray_hold
.ends
