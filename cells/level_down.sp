* Level shifter down

.subckt level_down A Y VDDL VSS

* first inverter takes the VDD swing on its gates, which the hv oxide allows
XM1 YB A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 YB A VDDL VDDL sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output inverter
XM3 Y YB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 Y YB VDDL VDDL sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends level_down
