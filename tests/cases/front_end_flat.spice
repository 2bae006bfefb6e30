* front_end, a flat extraction cut down to the devices on OUT
.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD VDD VDDL VSS
X0 OUT OUT1 VDD VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X1 VDD OUT1 OUT VDD sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X2 VSS IREF OUT VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=3u pre_layout=0
X3 xstage_zero OUT cap_cmim l=51.6u w=51.6u
X4 OUT1 xstage_zero VSS rppd l=24.03u w=2u b=5 ps=1u
X5 xlatch_n1 OUT xlatch_tail VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X6 OUT xarray_r1 VSS rppd l=119.77u w=0.6u
C0 OUT VSS 41.2f
C1 OUT VN 0.3f
.ends
