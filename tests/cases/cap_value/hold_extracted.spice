* mimarray_hold, extracted by Magic
.subckt mimarray_hold CN CRN B VSS
X0 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X1 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X2 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X3 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X4 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X5 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X6 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X7 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X8 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X9 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X10 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X11 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X12 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X13 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X14 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X15 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X16 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X17 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X18 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X19 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X20 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X21 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X22 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X23 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X24 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X25 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X26 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X27 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X28 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X29 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X30 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X31 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X32 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X33 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X34 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X35 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X36 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X37 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X38 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X39 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X40 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X41 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X42 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X43 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X44 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X45 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X46 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X47 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X48 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X49 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X50 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X51 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X52 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X53 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X54 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X55 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X56 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X57 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X58 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X59 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X60 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X61 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X62 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X63 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X64 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X65 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X66 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X67 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X68 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X69 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X70 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X71 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X72 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X73 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X74 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X75 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X76 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X77 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X78 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X79 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X80 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X81 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X82 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X83 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X84 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X85 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X86 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X87 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X88 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X89 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X90 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X91 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X92 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X93 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X94 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X95 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X96 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X97 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X98 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X99 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X100 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X101 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X102 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X103 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X104 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X105 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X106 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X107 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X108 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X109 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X110 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X111 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X112 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X113 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X114 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X115 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X116 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X117 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X118 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X119 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X120 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X121 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X122 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X123 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X124 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X125 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X126 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X127 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X128 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X129 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X130 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X131 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X132 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X133 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X134 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X135 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X136 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X137 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X138 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X139 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X140 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X141 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X142 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X143 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X144 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X145 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X146 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X147 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X148 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X149 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X150 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X151 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X152 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X153 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X154 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X155 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X156 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X157 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X158 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X159 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X160 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X161 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X162 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X163 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X164 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X165 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X166 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X167 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X168 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X169 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X170 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X171 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X172 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X173 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X174 CN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X175 B B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X176 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X177 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X178 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X179 CRN B sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
Cw0 B CN 1.04445e-12
Cw1 B CRN 1.03409e-12
Cw2 B VSS 4.7187e-13
Cw3 CN CRN 4.43531e-14
Cw4 CN VSS 4.17801e-14
Cw5 CRN VSS 4.17801e-14
.ends mimarray_hold
