* Bridge input short

.subckt input_short BRP BRN EN ENB VDD VSS

* NMOS carries most of the current at a common mode of VDD/2, so it is made three
* times wider than the PMOS (26.2 Ohm at ss_hot, extracted, against the 40 Ohm allowed)
XMN BRP EN BRN VSS sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XMP BRP ENB BRN VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

.ends input_short
