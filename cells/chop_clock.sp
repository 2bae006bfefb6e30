* Chopper clock phases

.subckt chop_clock CK CKB P1 P1B P2 P2B VDD VSS

* phase 1 while CK is low and phase 2 has been off for one delay
* P1B drives 44 um of switch PMOS, so the NAND's series pull-downs are two 2u fingers each and
* its pull-ups 4u. The inverter to P1 drives only the 12 um of switch NMOS.
XN1A P1B CKB N1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XN1B N1 E2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XP1A P1B CKB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
XP1B P1B E2 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
XI1N P1 P1B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
XI1P P1 P1B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=0.76p pd=8.68u ps=4.38u

* phase 2 while CK is high and phase 1 has been off for one delay
XN2A P2B CK N2 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XN2B N2 E1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XP2A P2B CK VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
XP2B P2B E1 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
XI2N P2 P2B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
XI2P P2 P2B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=0.76p pd=8.68u ps=4.38u

* delay each phase's release of the other
* 73 kOhm of rppd into 0.28 pF of thick-oxide gate sets about 14 ns of the 20 to 24 ns gap at
* every corner. Both track the corners better than a transistor delay, because the capacitor stays
* in inversion while X falls from VDD to the inverter's threshold. The capacitor's source and drain
* are on VSS with its body, so their areas carry no junction. The kit's MIM capacitor would need
* Metal5 and TopMetal1, which the cell must leave free.
XR1 P1 X1 VSS rppd w=0.5u l=11.2u b=11 ps=0.18u $ 142 um, drawn in twelve stripes
XC1 VSS X1 VSS VSS sg13_hv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XR2 P2 X2 VSS rppd w=0.5u l=11.2u b=11 ps=0.18u $ 142 um, drawn in twelve stripes
XC2 VSS X2 VSS VSS sg13_hv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* sharpen the delayed edges
* Long channels keep the current small while the slow edge of X passes the threshold.
XD1N E1 X1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD1P E1 X1 VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XD2N E2 X2 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2P E2 X2 VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends chop_clock
