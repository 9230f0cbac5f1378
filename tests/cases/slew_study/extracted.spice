* Stand-in for the extracted azamp_main: flat, nets split into pieces NET__k
.subckt azamp_main INP INN OUT AP AN SA SB ITAIL ISINK ICN ICP IAUX IOUT VDD VSS
X0 z__a_1t0 o1__a_2t0 VSS__label1xt0 sky130_fd_pr__res_high_po_2p85 l=33.8
X1 VSS__label1xt1 VSS__label1xt2 VSS__label1xt3 sky130_fd_pr__res_high_po_2p85 l=33.8
X2 o1__a_2t1 ICN__label2xt0 da__a_3t0 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X3 da__a_3t1 ICN__label2xt1 o1__a_2t2 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X4 o1__a_2t3 ICN__label2xt2 da__a_3t2 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X5 da__a_3t3 ICN__label2xt3 o1__a_2t4 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X6 o1__a_2t5 ICN__label2xt4 da__a_3t4 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X7 da__a_3t5 ICN__label2xt5 o1__a_2t6 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X8 o1__a_2t7 ICN__label2xt6 da__a_3t6 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X9 da__a_3t7 ICN__label2xt7 o1__a_2t8 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X10 fb__a_4t0 ICN__label2xt8 db__a_5t0 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X11 db__a_5t1 ICN__label2xt9 fb__a_4t1 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X12 fb__a_4t2 ICN__label2xt10 db__a_5t2 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X13 db__a_5t3 ICN__label2xt11 fb__a_4t3 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X14 fb__a_4t4 ICN__label2xt12 db__a_5t4 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X15 db__a_5t5 ICN__label2xt13 fb__a_4t5 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X16 fb__a_4t6 ICN__label2xt14 db__a_5t6 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X17 db__a_5t7 ICN__label2xt15 fb__a_4t7 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X18 da__a_6t0 ISINK__label3xt0 VSS__label1xt4 VSS__label1xt4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X19 db__a_6t0 ISINK__label3xt0 VSS__label1xt4 VSS__label1xt4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X20 da__a_3t10 INP__label4xt0 SA__label5xt0 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X21 da__a_3t11 INP__label4xt0 SA__label5xt1 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X22 da__a_3t12 INP__label4xt0 SA__label5xt2 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X23 da__a_3t13 INP__label4xt0 SA__label5xt3 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X24 da__a_3t14 INP__label4xt0 SA__label5xt4 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X25 da__a_3t15 INP__label4xt0 SA__label5xt5 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X26 da__a_3t16 INP__label4xt0 SA__label5xt6 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X27 da__a_3t17 INP__label4xt0 SA__label5xt7 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X28 da__a_3t18 INP__label4xt0 SA__label5xt8 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X29 da__a_3t19 INP__label4xt0 SA__label5xt9 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X30 da__a_3t20 INP__label4xt0 SA__label5xt10 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X31 da__a_3t21 INP__label4xt0 SA__label5xt11 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X32 da__a_3t22 INP__label4xt0 SA__label5xt12 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X33 da__a_3t23 INP__label4xt0 SA__label5xt13 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X34 da__a_3t24 INP__label4xt0 SA__label5xt14 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X35 da__a_3t25 INP__label4xt0 SA__label5xt15 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X36 da__a_3t26 INP__label4xt0 SA__label5xt16 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X37 da__a_3t27 INP__label4xt0 SA__label5xt17 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X38 da__a_3t28 INP__label4xt0 SA__label5xt18 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X39 da__a_3t29 INP__label4xt0 SA__label5xt19 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X40 SB__label7xt0 INN__label8xt0 db__a_5t10 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X41 SB__label7xt1 INN__label8xt0 db__a_5t11 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X42 SB__label7xt2 INN__label8xt0 db__a_5t12 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X43 SB__label7xt3 INN__label8xt0 db__a_5t13 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X44 SB__label7xt4 INN__label8xt0 db__a_5t14 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X45 SB__label7xt5 INN__label8xt0 db__a_5t15 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X46 SB__label7xt6 INN__label8xt0 db__a_5t16 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X47 SB__label7xt7 INN__label8xt0 db__a_5t17 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X48 SB__label7xt8 INN__label8xt0 db__a_5t18 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X49 SB__label7xt9 INN__label8xt0 db__a_5t19 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X50 SB__label7xt10 INN__label8xt0 db__a_5t20 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X51 SB__label7xt11 INN__label8xt0 db__a_5t21 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X52 SB__label7xt12 INN__label8xt0 db__a_5t22 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X53 SB__label7xt13 INN__label8xt0 db__a_5t23 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X54 SB__label7xt14 INN__label8xt0 db__a_5t24 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X55 SB__label7xt15 INN__label8xt0 db__a_5t25 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X56 SB__label7xt16 INN__label8xt0 db__a_5t26 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X57 SB__label7xt17 INN__label8xt0 db__a_5t27 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X58 SB__label7xt18 INN__label8xt0 db__a_5t28 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X59 SB__label7xt19 INN__label8xt0 db__a_5t29 VDD__label6xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X60 o1__a_2t20 ICP__label9xt0 lx__a_7t0 VDD__label6xt1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=6
X61 fb__a_4t20 ICP__label9xt1 lx__a_7t1 VDD__label6xt1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=6
X62 o10__a_8t0 ICN__label2xt20 VSS__label1xt5 VSS__label1xt5 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
X63 OUT__label10xt0 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X64 OUT__label10xt1 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X65 OUT__label10xt2 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X66 OUT__label10xt3 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X67 OUT__label10xt4 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X68 OUT__label10xt5 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X69 OUT__label10xt6 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X70 OUT__label10xt7 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X71 OUT__label10xt8 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X72 OUT__label10xt9 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X73 OUT__label10xt10 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X74 OUT__label10xt11 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X75 OUT__label10xt12 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X76 OUT__label10xt13 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X77 OUT__label10xt14 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X78 OUT__label10xt15 IOUT__label11xt0 VSS__label1xt6 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X79 VDD__label6xt2 o1__a_2t30 OUT__label10xt20 VDD__label6xt3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X80 OUT__label10xt21 o1__a_2t31 VDD__label6xt2 VDD__label6xt3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X81 VDD__label6xt4 VDD__label6xt4 VDD__label6xt4 VDD__label6xt4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X82 z__a_1t1 OUT__label10xt40 sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
X83 z__a_1t2 OUT__label10xt41 sky130_fd_pr__cap_mim_m3_1 l=12.35 w=12.35
R0 o1__a_2t0 o1__a_2t30 12.5
C0 OUT__label10xt0 VSS 1.2f
.ends azamp_main
