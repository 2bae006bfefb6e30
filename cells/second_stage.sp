* Second stage

.subckt second_stage OUT1 OUT NBIAS PDL VDD VSS

* drive the output
* M7 sinks 65 uA, so that M6, which also feeds the load's 16.5 uA with OUT at VMID, carries eight
* times M4's current and Vsg6 equals Vsg3. The chopper switches any difference onto the drains of
* M1 and M2 at every swap, where it leaves an offset through their Cgd.
XM6 OUT OUT1 VDD VDD sg13_hv_pmos w=800u l=2u ng=32 as=159.5p ad=152p ps=862.8u pd=812.2u $ 8 x M4, 81.5 uA at VMID
XM7 OUT NBIAS VSS VSS sg13_hv_nmos w=260u l=3u ng=16 as=54.28p ad=49.4p ps=299.2u pd=266.1u $ 13 bias units in 16 fingers of 16.25 um

* compensate
* Rz is about 21 kOhm, far above 1/gm6, which puts a left-half-plane zero near 2 MHz. It recovers
* the lag of the input pair's capacitance at VN, so the margin at ff_cold is 70 deg against 60 deg with 2.5 kOhm.
XRZ OUT1 ZERO VSS rppd w=2u l=24.03u b=5 ps=1u $ 160 um unbent, drawn in six stripes
XCC ZERO OUT cap_cmim w=51.6u l=51.6u $ 4 pF, 8 MHz GBW with 200 uS of gm1

* hold the gate of M6 at VDD in power-down
* With the tail off, only leakage pulls on OUT1, so a minimum device holds it. Its drain adds
* about 3 fF to OUT1, where Cc is 4 pF.
XMPU OUT1 PDL VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends second_stage
