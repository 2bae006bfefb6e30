* Lervane model fit, thresholds of M1 and M5

.include <<header>>

* copy M1 at the pair's operating point
* One kit device of each size sits at the node voltages read from the amplifier, because the
* extracted pair is split into fingers that the @-probes cannot reach.
VG1 G1 0 <<vp_v>>
VS1 S1 0 <<tail_v>>
VD1 D1 0 <<mirror_v>>
XM1 D1 G1 S1 0 sg13_hv_nmos w=300u l=3u ng=12 as=64.5p ad=57p ps=355.2u pd=304.6u

* copy M5 at the tail
VG5 G5 0 <<nbias_v>>
VD5 D5 0 <<tail_v>>
XM5 D5 G5 0 0 sg13_hv_nmos w=80u l=3u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

.control
op
let vth1_v = @n.xm1.nsg13_hv_nmos[vth]
let vth5_v = @n.xm5.nsg13_hv_nmos[vth]
let id1_ua = @n.xm1.nsg13_hv_nmos[ids]*1e6
let id5_ua = @n.xm5.nsg13_hv_nmos[ids]*1e6
let gm1_device_us = @n.xm1.nsg13_hv_nmos[gm]*1e6
echo "vth1_v = $&vth1_v"
echo "vth5_v = $&vth5_v"
echo "id1_ua = $&id1_ua"
echo "id5_ua = $&id5_ua"
echo "gm1_device_us = $&gm1_device_us"
.endc

.end
