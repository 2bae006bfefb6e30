* Input pair and mirror load

.subckt diff_pair G1 G2 A B MG NBIAS VDD VSS

* sense the inputs
* gm/Id near 20 at 10 uA gives 200 uS for the 8 MHz GBW. The 900 um2 of each device is set by
* flicker noise at 10 kHz, and brings the offset sigma down to about 0.5 mV.
XM1 A G1 TAIL VSS sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u
XM2 B G2 TAIL VSS sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u

* fold into one output
* The mirror's diode is made in chopper_load, which swaps A and B with the phase.
* gm/Id near 13 keeps the saturation voltage of the 8x copy in M6 under 0.2 V, and L = 2u keeps ro near 14 MOhm.
XM3 A MG VDD VDD sg13_hv_pmos w=100u l=2u ng=4 as=19p ad=19p ps=101.5u pd=101.5u
XM4 B MG VDD VDD sg13_hv_pmos w=100u l=2u ng=4 as=19p ad=19p ps=101.5u pd=101.5u

* sink the tail
XM5 TAIL NBIAS VSS VSS sg13_hv_nmos w=80u l=3u ng=4 as=15.2p ad=15.2p ps=81.52u pd=81.52u $ 4 bias units, 20 uA
.ends diff_pair
