* azamp_main with its driver removed
* INP is side A of the pair. The load's diode sits on side B and the output
* driver inverts, so OUT follows INP, and AN, whose aux current enters SA, is
* the inverting auxiliary input.
.subckt azamp_main INP INN OUT AP AN SA SB ITAIL ISINK ICN ICP IAUX IOUT VDD VSS
XIN INP INN DA DB AP AN SA SB ITAIL IAUX VDD VSS azamp_input

* FOLDING SINKS AND CASCODE LOAD
XSINK ISINK O1 FB ICN DA DB VSS mirror_nfold
XLOAD FB O1 ICP LX VDD mirror_pload
XCN ICN VSS diode_ncn
XCP ICP VDD diode_pcp

* OUTPUT STAGE
XOS IOUT OUT VSS mirror_nout

* MILLER COMPENSATION
* The nulling resistor is one unit of 2R. C_C's bottom plate takes OUT, the
* low-impedance side, so that its parasitic stays off the first stage.
XRZ O1 Z VSS resarray_rz
XCC Z OUT VSS mimarray_comp
.ends
