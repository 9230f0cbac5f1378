* Main amplifier, the nulling amplifier's input stage and folded cascode with a class-A output stage
* INP is side A of the pair. The load's diode sits on side B and the output
* driver inverts, so OUT follows INP, and AN, whose aux current enters SA, is
* the inverting auxiliary input.
.subckt azamp_main INP INN OUT AP AN SA SB ITAIL ISINK ICP IAUX IOUT VDD VSS
XIN INP INN DA DB AP AN SA SB ITAIL IAUX VDD VSS azamp_input

* FOLDING SINKS AND CASCODE LOAD
* The sinks are self-biased as in the nulling amplifier, and the load's input is FB.
XSINK SG O1 FB ISINK SC DA DB VSS mirror_nfold
XRCAS ISINK SC VSS resarray_cas
XRFOLD SC SG VSS resarray_fold_main
XLOAD FB O1 ICP LX VDD mirror_pload
XCP ICP VDD diode_pcp

* OUTPUT STAGE
XDRV O1 OUT VDD mirror_pdrv
XOS IOUT OUT VSS mirror_nout

* MILLER COMPENSATION
* The nulling resistor is one unit of 2R. C_C's bottom plate takes OUT, the
* low-impedance side, so that its parasitic stays off the first stage.
XRZ O1 Z VSS resarray_rz
XCC Z OUT VSS mimarray_comp
.ends
