* Linear stand-in for front_end with known gains

.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS

* differential gain of 16 with a pole at 159.15 kHz
EDIFF DIFF VSS BRP BRN {gain_vd}
RPOLE DIFF LP 10
CPOLE LP VSS 100n

* supply coupling, 1.6 mV/V flat plus 50 mV/V above 15.9 kHz
CSUPPLY VDD HPS 1n
RSUPPLY HPS VSS 10k

* common-mode coupling, 1 mV/V flat plus 20 mV/V above 15.9 kHz
ECMP CMP VSS BRP VSS 0.5
ECMN CMS CMP BRN VSS 0.5
CCM CMS HPC 1n
RCM HPC VSS 10k

* noise of 1 MOhm below a 1 Hz corner, 16 times at OUT
RSHAPE SHAPED VSS 1meg
CSHAPE SHAPED VSS 159.1549n

* sum the terms in series at OUT
EOUT OUT N1 LP VSS 1
ESUPPLY N1 N2 VDD VSS 1.6m
ESUPPLYHP N2 N3 HPS VSS 50m
ECM N3 N4 CMS VSS 1m
ECMHP N4 N5 HPC VSS 20m
ESHAPED N5 VSS SHAPED VSS 16

* give every other pin a DC path
RIREF IREF VSS 10k
RVMID VMID VSS 10k
RVREFH VREFH VSS 10k
RVREFL VREFL VSS 10k
RD5 D5 VSS 10k
RD4 D4 VSS 10k
RD3 D3 VSS 10k
RD2 D2 VSS 10k
RD1 D1 VSS 10k
RD0 D0 VSS 10k
RHALF HALF VSS 10k
RTRIM TRIM VSS 10k
RSTROBE STROBE VSS 10k
RDECISION DECISION VSS 10k
RPD PD VSS 10k
RCHOPCLK CHOPCLK VSS 10k
RVDDL VDDL VSS 10k
* phase nodes that the static fixture's nodeset names
RP1 P1 VSS 1meg
RP1B P1B VSS 1meg
RP2 P2 VSS 1meg
RP2B P2B VSS 1meg
.ends
