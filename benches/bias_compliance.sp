* Lervane bias pin compliance at 5 uA

* power the block
VDD VDD 0 {vdd}

* feed IREF from a reference source
* The shunt stands for the source's own output resistance, and the capacitor for its pad and wire.
IREF VDD IREF pwl(0 0 1u 0 2u 5u)
RSOURCE VDD IREF 200meg
CSOURCE IREF 0 1p

XDUT IREF 0 VDD 0 bias_mirrors

* load the gate line with the tail and the sink
VTAIL TAIL 0 0.7
VOUT OUT 0 {vdd/2}
XM5 TAIL IREF 0 0 sg13_hv_nmos w=80u l=3u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XM7 OUT IREF 0 0 sg13_hv_nmos w=320u l=3u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u

.control
save v(iref) i(vtail) i(vout)
tran 10n 20u

* read the pin and the copies once settled
let pin_avg = -1
let tail_avg = 0
let sink_avg = 0
meas tran pin_avg avg v(iref) from=15u to=20u
meas tran tail_avg avg i(vtail) from=15u to=20u
meas tran sink_avg avg i(vout) from=15u to=20u

* report
if pin_avg > 0
  let iref_v = pin_avg
  echo "iref_v = $&iref_v"
end
if tail_avg < 0
  let tail_ua = -tail_avg * 1e6
  let sink_ua = -sink_avg * 1e6
  echo "tail_ua = $&tail_ua"
  echo "sink_ua = $&sink_ua"
end
.endc

.end
