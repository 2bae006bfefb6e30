* front_end, a flat extraction cut down to the first stage, its dummies and M6
.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS
X0 xpair_tail VSS xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X1 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X2 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X3 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X4 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X5 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X6 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X7 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X8 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X9 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X10 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X11 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X12 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X13 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X14 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X15 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X16 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X17 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X18 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X19 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X20 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X21 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X22 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X23 B G2 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X24 A G1 xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X25 xpair_tail VSS xpair_tail VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=3u pre_layout=0
X26 VDD VDD VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X27 A MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X28 B MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X29 A MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X30 B MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X31 A MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X32 B MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X33 A MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X34 B MG VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X35 VDD VDD VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X36 xpair_tail IREF VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=3u pre_layout=0
X37 xpair_tail IREF VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=3u pre_layout=0
X38 xpair_tail IREF VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=3u pre_layout=0
X39 xpair_tail IREF VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=3u pre_layout=0
X40 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X41 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X42 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X43 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X44 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X45 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X46 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X47 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X48 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X49 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X50 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X51 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X52 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X53 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X54 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X55 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X56 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X57 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X58 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X59 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X60 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X61 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X62 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X63 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X64 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X65 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X66 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X67 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X68 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X69 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X70 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X71 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X72 VN P1 G1 VSS sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X73 VN P1B G1 VDD sg13_hv_pmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=0.45u pre_layout=0
X74 OUT1 xstage_zero VSS rppd l=24.03u w=2u b=5 ps=1u
C0 A VSS 12.1f
C1 G1 G2 0.4f
.ends
