* Hold capacitor CN and its reference CRN, 20 pF each of 64 units, on one bottom plate B
* Top plate first. One instance a unit, so that every unit draws its own mismatch
.subckt mimarray_hold CN CRN B VSS
XN1 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN2 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN3 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN4 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN5 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN6 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN7 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN8 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN9 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN10 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN11 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN12 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN13 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN14 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN15 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN16 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN17 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN18 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN19 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN20 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN21 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN22 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN23 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN24 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN25 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN26 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN27 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN28 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN29 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN30 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN31 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN32 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN33 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN34 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN35 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN36 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN37 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN38 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN39 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN40 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN41 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN42 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN43 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN44 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN45 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN46 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN47 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN48 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN49 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN50 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN51 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN52 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN53 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN54 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN55 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN56 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN57 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN58 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN59 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN60 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN61 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN62 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN63 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XN64 CN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR1 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR2 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR3 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR4 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR5 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR6 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR7 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR8 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR9 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR10 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR11 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR12 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR13 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR14 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR15 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR16 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR17 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR18 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR19 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR20 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR21 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR22 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR23 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR24 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR25 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR26 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR27 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR28 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR29 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR30 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR31 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR32 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR33 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR34 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR35 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR36 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR37 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR38 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR39 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR40 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR41 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR42 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR43 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR44 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR45 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR46 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR47 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR48 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR49 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR50 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR51 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR52 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR53 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR54 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR55 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR56 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR57 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR58 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR59 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR60 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR61 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR62 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR63 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XR64 CRN B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD1 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD2 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD3 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD4 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD5 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD6 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD7 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD8 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD9 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD10 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD11 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD12 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD13 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD14 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD15 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD16 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD17 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD18 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD19 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD20 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD21 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD22 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD23 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD24 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD25 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD26 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD27 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD28 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD29 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD30 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD31 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD32 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD33 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD34 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD35 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD36 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD37 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD38 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD39 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD40 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD41 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD42 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD43 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD44 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD45 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD46 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD47 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD48 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD49 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD50 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD51 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
XD52 B B sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35
.ends
