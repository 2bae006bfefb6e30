* StrongARM latch with SR stage

.subckt strongarm_latch INP INN CLK Q QB VDD VSS

* Keep the tail weak and every pair long. A low overdrive on the input pair gives
* more gain before regeneration, and the kit's 3 nm length mismatch is then small.
* The tail is drawn as two 1 um fingers, one each side of the input pair.
XM0 TAIL CLK VSS VSS sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* Input pair of 32 um2 each. Twice the area lowered the offset sigma only from
* 1.5 to 1.2 mV but doubled the kickback to 26 mV on 10 pF at ff_cold.
* Four fingers each, so that the drawn pair is common-centroid with every drain strip inside.
XM1 XP INP TAIL VSS sg13_hv_nmos w=16u l=2u ng=4 as=3.64p ad=3.04p ps=21.82u pd=17.52u
XM2 XN INN TAIL VSS sg13_hv_nmos w=16u l=2u ng=4 as=3.64p ad=3.04p ps=21.82u pd=17.52u

* Cross-coupled pairs. M5 and M6 have four 1 um fingers each, so that they interleave
* in the layout with every drain strip inside.
XM3 OP ON XP VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XM4 ON OP XN VSS sg13_hv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XM5 OP ON VDD VDD sg13_hv_pmos w=4u l=2u ng=4 as=0.91p ad=0.76p ps=6.82u pd=5.52u
XM6 ON OP VDD VDD sg13_hv_pmos w=4u l=2u ng=4 as=0.91p ad=0.76p ps=6.82u pd=5.52u

* precharge outputs and pair drains
XM7 OP CLK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 ON CLK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 XP CLK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 XN CLK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Buffer each output before the SR latch. Driving the NAND gates directly gave
* the two outputs loads that depend on the last decision, a hysteresis of more than 10 mV.
XMC1 OPB OP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 OPB OP VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 SETB OPB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 SETB OPB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1 ONB ON VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 ONB ON VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 RESETB ONB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4 RESETB ONB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NAND SR latch, set by OP falling (INP above INN)
XMA1 Q SETB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA2 Q QB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA3 Q SETB SA VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA4 SA QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 QB RESETB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 QB Q VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3 QB RESETB SB VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4 SB Q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends strongarm_latch
