* Lervane input pair differential gain

* power the pair and bias its tail
VDD VDD 0 {vdd}
IBIAS VDD NBIAS 5u
XMB NBIAS NBIAS 0 0 sg13_hv_nmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* drive the common mode and VP
VCM CM 0 {vdd/2}
VIN VP CM dc 0 ac 1

* build the pair as the load chopper holds it in phase 1, A the diode and B on OUT1
XDUT VN VP MIRROR OUT1 MIRROR NBIAS VDD 0 diff_pair

* load OUT1 with the second stage's driver and sink
XM6 DRIVE OUT1 VDD VDD sg13_hv_pmos w=800u l=2u ng=32 as=159.5p ad=152p ps=862.8u pd=812.2u
XM7 DRIVE NBIAS 0 0 sg13_hv_nmos w=320u l=3u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u

* hold the driver at VDD/2 with a DC servo on VN
* The servo sets OUT1 where the closed loop would, with M6 carrying the sink's current. Its 1e9 s
* time constant leaves VN still at 10 Hz, where the gain is read.
VHALF HALF 0 {vdd/2}
EERR ERROR 0 DRIVE HALF 1
RSERVO ERROR HOLD 1g
CSERVO HOLD 0 1
ESERVO VN CM HOLD 0 1

.control
save v(out1) v(vn) v(xdut.tail) v(mirror)

* read the operating point
* TAIL carries a label in the drawn block, so v(xdut.tail) reaches it in the extracted netlist
* as well as in the schematic.
op
let tail_v = v(xdut.tail)
let mirror_v = v(mirror)
let out1_v = v(out1)
echo "tail_v = $&tail_v"
echo "mirror_v = $&mirror_v"
echo "out1_v = $&out1_v"

* take the gain from VP to OUT1 at 10 Hz
ac dec 5 1 100
let gain_lf = -1
meas ac gain_lf find vdb(out1) at=10
if gain_lf > 0
  let ad1_db = gain_lf
  echo "ad1_db = $&ad1_db"
end
.endc

.end
