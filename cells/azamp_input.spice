* Input stage of both amplifiers: the primary pair with 2R between its sources,
* its tail, and the auxiliary pair whose mirrored drain currents enter SA and SB
* INP is side A of the pair, and AN steers current into SA.
.subckt azamp_input INP INN DA DB AP AN SA SB ITAIL IAUX VDD VSS
* PRIMARY PAIR
XTAIL ITAIL SA SB VDD mirror_ptail
XPAIR DA DB INP INN SA SB VDD ccpair_pin
X2R SA M SB VSS resarray_2r

* AUXILIARY PAIR AND ITS MIRRORS INTO SA AND SB
XAUX ADA ADB AN AP AS VSS ccpair_naux
XTAUX IAUX AS VSS mirror_ntaux
XMA ADA SA VDD mirror_paux
XMB ADB SB VDD mirror_paux
.ends
