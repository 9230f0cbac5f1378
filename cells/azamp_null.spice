* Nulling amplifier, folded cascode with its auxiliary input across 2R
* INP is side A of the pair. The load's diode sits on side A, so OUT follows INP,
* and AN, whose aux current enters SA, is the inverting auxiliary input.
.subckt azamp_null INP INN OUT AP AN SA SB ITAIL ISINK ICN ICP IAUX VDD VSS
XIN INP INN DA DB AP AN SA SB ITAIL IAUX VDD VSS azamp_input

* FOLDING SINKS AND CASCODE LOAD
XSINK ISINK FA OUT ICN DA DB VSS mirror_nfold
XLOAD FA OUT ICP LX VDD mirror_pload
XCN ICN VSS diode_ncn
XCP ICP VDD diode_pcp
.ends
