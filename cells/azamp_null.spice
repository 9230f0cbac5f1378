* Nulling amplifier, folded cascode with its auxiliary input across 2R
* INP is side A of the pair. The load's diode sits on side A, so OUT follows INP,
* and AN, whose aux current enters SA, is the inverting auxiliary input.
.subckt azamp_null INP INN OUT AP AN SA SB ITAIL ISINK ICP IAUX VDD VSS
XIN INP INN DA DB AP AN SA SB ITAIL IAUX VDD VSS azamp_input

* FOLDING SINKS
* ISINK enters at the output cascodes' gates and flows through RCAS to the
* reference's cascode gate and through RFOLD to the mirror gates, so each
* cascode's gate bias is the drop across resistors of the bias core's kind.
XSINK SG FA OUT ISINK SC DA DB VSS mirror_nfold
XRCAS ISINK SC VSS resarray_cas
XRFOLD SC SG VSS resarray_fold_null

* CASCODE LOAD
XLOAD FA OUT ICP LX VDD mirror_pload
XCP ICP VDD diode_pcp
.ends
