* Nulling amplifier, folded cascode with its auxiliary input across 2R
* INP is side A of the pair. The load's diode sits on side A, so OUT follows INP,
* and AN, whose aux current enters SA, is the inverting auxiliary input.
.subckt azamp_null INP INN OUT AP AN SA SB ITAIL ISINK IAUX VDD VSS
XIN INP INN DA DB AP AN SA SB ITAIL IAUX VDD VSS azamp_input

* FOLDING SINKS
* ISINK enters at the output cascodes' gates and flows through RCAS to the
* reference's cascode gate and through RFOLD to the mirror gates, so each
* cascode's gate bias is the drop across resistors of the bias core's kind.
XSINK SG FA OUT ISINK SC DA DB VSS mirror_nfold
XRCAS ISINK SC VSS resarray_cas
XRFOLD SC SG VSS resarray_fold_null

* CASCODE LOAD
* The load's input current leaves its mirror gates through RLOAD to FA, which
* holds the cascode gates.
XLOAD LG OUT FA LX VDD mirror_pload
XRLOAD LG FA VSS resarray_cas
.ends
