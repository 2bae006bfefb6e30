* Lervane static bench fixture

* power the circuit
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}
IREF VDD IREF 5u

* set mid-supply and the ladder references
VMIDS MIDS 0 {vdd/2}
RMID MIDS VMID 1k
CMID VMID 0 10p
VREFHS REFHS 0 {vdd/2+0.256}
RREFH REFHS VREFH 100
VREFLS REFLS 0 {vdd/2-0.256}
RREFL REFLS VREFL 100

* hold the logic at code 32
VHIGH LOGICH 0 {vdd_core}
RD5 LOGICH D5 1k
RD4 0 D4 1k
RD3 0 D3 1k
RD2 0 D2 1k
RD1 0 D1 1k
RD0 0 D0 1k
RHALF 0 HALF 1k
RTRIM 0 TRIM 1k
RSTROBE 0 STROBE 1k
RPD 0 PD 1k
RCHOPCLK 0 CHOPCLK 1k

* start the solver with the choppers in phase 1
* With CHOPCLK low the clock settles in phase 1, but the operating point was solved from every
* phase node at zero, where the choppers' switches leave the pair's gates and the mirror's gates
* floating, and at ff_cold the solve failed for one mismatch sample.
.nodeset v(xfe.p1)={vdd} v(xfe.p1b)=0 v(xfe.p2)=0 v(xfe.p2b)={vdd}
CDEC DECISION 0 5f
