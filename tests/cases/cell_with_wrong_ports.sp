* Level shifter down with swapped ports

.subckt level_down Y A VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP Y A VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends level_down
