* Input chopper

.subckt chopper_in VP VN G1 G2 P1 P1B P2 P2B VDD VSS

* phase 1, G1 on VN and G2 on VP
* 6u NMOS beside 12u PMOS gives 0.83 kOhm at ss_hot with the inputs at VDD/2, where both devices
* keep only about 0.6 V of overdrive, and 1.17 kOhm at 2.0 V, the top of the common-mode window.
* Each device is two fingers about its G strip, so all eight extract with the same areas.
XN1 VN P1 G1 VSS sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.59p as=1.14p pd=10.06u ps=6.76u
XP1 VN P1B G1 VDD sg13_hv_pmos w=12u l=0.45u ng=2 ad=3.18p as=2.28p pd=19.06u ps=12.76u
XN2 VP P1 G2 VSS sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.59p as=1.14p pd=10.06u ps=6.76u
XP2 VP P1B G2 VDD sg13_hv_pmos w=12u l=0.45u ng=2 ad=3.18p as=2.28p pd=19.06u ps=12.76u

* phase 2, the gates swapped
XN3 VP P2 G1 VSS sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.59p as=1.14p pd=10.06u ps=6.76u
XP3 VP P2B G1 VDD sg13_hv_pmos w=12u l=0.45u ng=2 ad=3.18p as=2.28p pd=19.06u ps=12.76u
XN4 VN P2 G2 VSS sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.59p as=1.14p pd=10.06u ps=6.76u
XP4 VN P2B G2 VDD sg13_hv_pmos w=12u l=0.45u ng=2 ad=3.18p as=2.28p pd=19.06u ps=12.76u
.ends chopper_in
