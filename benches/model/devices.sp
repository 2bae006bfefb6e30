* Lervane model fit, operating points of the amplifier's devices

.include <<header>>

* hold every node at the amplifier's operating point
* One kit device of each size sits at the node voltages read from the amplifier, because the
* extracted pair and stage are split into fingers that the @-probes cannot reach.
VVDD VDD 0 {vdd}
VVP VP 0 <<vp_v>>
* VN is set from VP and the offset, because the six digits printed for VN can be a few uV off,
* which alone moves gm2 - gm1 by several times its size.
VVN VN VP <<offset_v>>
VTAIL TAIL 0 <<tail_v>>
VMIRROR MIRROR 0 <<mirror_v>>
VOUT1 OUT1 0 <<out1_v>>
VNBIAS NBIAS 0 <<nbias_v>>
VOUT OUT 0 <<out_v>>

* copy the pair, its load and its tail
XM1 MIRROR VN TAIL 0 sg13_hv_nmos <<m1>>
XM2 OUT1 VP TAIL 0 sg13_hv_nmos <<m2>>
XM3 MIRROR MIRROR VDD VDD sg13_hv_pmos <<m3>>
XM4 OUT1 MIRROR VDD VDD sg13_hv_pmos <<m4>>
XM5 TAIL NBIAS 0 0 sg13_hv_nmos <<m5>>

* copy the second stage
XM6 OUT OUT1 VDD VDD sg13_hv_pmos <<m6>>
XM7 OUT NBIAS 0 0 sg13_hv_nmos <<m7>>

.control
op

* read transconductances
let gm1 = @n.xm1.nsg13_hv_nmos[gm]
let gm3 = @n.xm3.nsg13_hv_pmos[gm]
let gm6 = @n.xm6.nsg13_hv_pmos[gm]
echo "gm1 = $&gm1"
echo "gm3 = $&gm3"
echo "gm6 = $&gm6"

* read output conductances
let gds2 = @n.xm2.nsg13_hv_nmos[gds]
let gds4 = @n.xm4.nsg13_hv_pmos[gds]
let gds5 = @n.xm5.nsg13_hv_nmos[gds]
let gds6 = @n.xm6.nsg13_hv_pmos[gds]
let gds7 = @n.xm7.nsg13_hv_nmos[gds]
echo "gds2 = $&gds2"
echo "gds4 = $&gds4"
echo "gds5 = $&gds5"
echo "gds6 = $&gds6"
echo "gds7 = $&gds7"

* read the body effect and the conductances of M1 and M3
let gmb1 = @n.xm1.nsg13_hv_nmos[gmb]
let gds1 = @n.xm1.nsg13_hv_nmos[gds]
let gds3 = @n.xm3.nsg13_hv_pmos[gds]
echo "gmb1 = $&gmb1"
echo "gds1 = $&gds1"
echo "gds3 = $&gds3"

* take the right half less the left
* The halves differ in the fifth digit, below what echo prints, so only the differences are printed.
let dgm12 = @n.xm2.nsg13_hv_nmos[gm] - @n.xm1.nsg13_hv_nmos[gm]
let dgmb12 = @n.xm2.nsg13_hv_nmos[gmb] - @n.xm1.nsg13_hv_nmos[gmb]
let dgds12 = @n.xm2.nsg13_hv_nmos[gds] - @n.xm1.nsg13_hv_nmos[gds]
let dgm34 = @n.xm4.nsg13_hv_pmos[gm] - @n.xm3.nsg13_hv_pmos[gm]
echo "dgm12 = $&dgm12"
echo "dgmb12 = $&dgmb12"
echo "dgds12 = $&dgds12"
echo "dgm34 = $&dgm34"

* read thresholds and currents
let vth1_v = @n.xm1.nsg13_hv_nmos[vth]
let vth5_v = @n.xm5.nsg13_hv_nmos[vth]
let id1_ua = @n.xm1.nsg13_hv_nmos[ids]*1e6
let id5_ua = @n.xm5.nsg13_hv_nmos[ids]*1e6
let id6_ua = abs(@n.xm6.nsg13_hv_pmos[ids])*1e6
let id7_ua = @n.xm7.nsg13_hv_nmos[ids]*1e6
echo "vth1_v = $&vth1_v"
echo "vth5_v = $&vth5_v"
echo "id1_ua = $&id1_ua"
echo "id5_ua = $&id5_ua"
echo "id6_ua = $&id6_ua"
echo "id7_ua = $&id7_ua"
.endc

.end
