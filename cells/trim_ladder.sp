* Trim ladder

.subckt trim_ladder D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 H HB VREFH VREFL REF VDD VSS

* Every resistor is one 51 kOhm rppd unit, the same unit as the feedback array,
* so the output resistance of R tracks the array. A 2R leg is two units in series.
* Leg gates are 6u/12u (Ron under 1.1 kOhm at ss_hot). Series gates are exactly
* two leg gates in parallel, so each series arm is R + Ron/2 against 2R + Ron.

* bit 5
XR5A REF L5 VSS rppd w=0.6u l=119.77u
XR5B L5 S5 VSS rppd w=0.6u l=119.77u
XN5H S5 D5 VREFH VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP5H S5 DB5 VREFH VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XN5L S5 DB5 VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP5L S5 D5 VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XR54 REF T5 VSS rppd w=0.6u l=119.77u
XN54 T5 VDD N4 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XP54 T5 VSS N4 VDD sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* bit 4
XR4A N4 L4 VSS rppd w=0.6u l=119.77u
XR4B L4 S4 VSS rppd w=0.6u l=119.77u
XN4H S4 D4 VREFH VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP4H S4 DB4 VREFH VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XN4L S4 DB4 VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP4L S4 D4 VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XR43 N4 T4 VSS rppd w=0.6u l=119.77u
XN43 T4 VDD N3 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XP43 T4 VSS N3 VDD sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* bit 3
XR3A N3 L3 VSS rppd w=0.6u l=119.77u
XR3B L3 S3 VSS rppd w=0.6u l=119.77u
XN3H S3 D3 VREFH VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP3H S3 DB3 VREFH VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XN3L S3 DB3 VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP3L S3 D3 VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XR32 N3 T3 VSS rppd w=0.6u l=119.77u
XN32 T3 VDD N2 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XP32 T3 VSS N2 VDD sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* bit 2
XR2A N2 L2 VSS rppd w=0.6u l=119.77u
XR2B L2 S2 VSS rppd w=0.6u l=119.77u
XN2H S2 D2 VREFH VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP2H S2 DB2 VREFH VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XN2L S2 DB2 VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP2L S2 D2 VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XR21 N2 T2 VSS rppd w=0.6u l=119.77u
XN21 T2 VDD N1 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XP21 T2 VSS N1 VDD sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* bit 1
XR1A N1 L1 VSS rppd w=0.6u l=119.77u
XR1B L1 S1 VSS rppd w=0.6u l=119.77u
XN1H S1 D1 VREFH VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP1H S1 DB1 VREFH VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XN1L S1 DB1 VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP1L S1 D1 VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XR10 N1 T1 VSS rppd w=0.6u l=119.77u
XN10 T1 VDD N0 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XP10 T1 VSS N0 VDD sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* bit 0
XR0A N0 L0 VSS rppd w=0.6u l=119.77u
XR0B L0 S0 VSS rppd w=0.6u l=119.77u
XN0H S0 D0 VREFH VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP0H S0 DB0 VREFH VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XN0L S0 DB0 VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XP0L S0 D0 VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XR0H N0 T0 VSS rppd w=0.6u l=119.77u
XN0H0 T0 VDD NH VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XP0H0 T0 VSS NH VDD sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* half step
XRHA NH LH VSS rppd w=0.6u l=119.77u
XRHB LH SH VSS rppd w=0.6u l=119.77u
XNHH SH H VREFH VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPHH SH HB VREFH VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNHL SH HB VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPHL SH H VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* termination to VREFL
XRTA NH LT VSS rppd w=0.6u l=119.77u
XRTB LT ST VSS rppd w=0.6u l=119.77u
XNT ST VDD VREFL VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPT ST VSS VREFL VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

.ends trim_ladder
