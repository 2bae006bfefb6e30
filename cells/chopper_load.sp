* Load chopper

.subckt chopper_load A B MG OUT1 P1B P2B VDD VSS

* phase 1, A is the diode and B drives OUT1
* The switches sit near VDD - 0.9 V, where an NMOS would be off at ss_cold. 10u PMOS gives
* 1.13 kOhm at ss_hot with the gate at VSS. VSS only ties the substrate.
XPA MG P1B A VDD sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=1.9p pd=20.68u ps=10.38u
XPB OUT1 P1B B VDD sg13_hv_pmos w=10u l=0.45u ng=1 ad=1.9p as=1.9p pd=10.38u ps=10.38u

* phase 2, B is the diode and A drives OUT1
XPC MG P2B B VDD sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=1.9p pd=20.68u ps=10.38u
XPD OUT1 P2B A VDD sg13_hv_pmos w=10u l=0.45u ng=1 ad=1.9p as=1.9p pd=10.38u ps=10.38u
.ends chopper_load
