* Lervane model fit, amplifier in place

.include <<header>>
.include <<netlist>>

* power the pair on its own supply
* VDDP carries only the pair's current, so its AC current is the change of the tail current.
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
IREF VDD NBIAS 5u

* drive the common mode and VP
VCM CM 0 <<common_mode>>
VCMAC CMIN CM dc 0 ac 0
VIN VP CMIN dc 0 ac 1

* hold OUT with a DC servo
* The servo keeps OUT at VDD/2 with a 1e9 s time constant, so the loop is open at 1 Hz and above.
VHALF HALF 0 {vdd/2}
EERR ERROR 0 OUT HALF 1
RSERVO ERROR HOLD 1g
CSERVO HOLD 0 1
ESERVO VN CMIN HOLD 0 1

* build the amplifier
XBIAS NBIAS 0 VDD 0 bias_mirrors
XPAIR VN VP MIRROR OUT1 MIRROR NBIAS VDDP 0 diff_pair
XSTAGE OUT1 OUT NBIAS VDD VDD 0 second_stage

* test currents into OUT1 and OUT
ITEST1 0 OUT1 dc 0 ac 0
ITEST2 0 OUT dc 0 ac 0

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
* read the operating point
op
let vp_v = v(vp)
let vn_v = v(vn)
let out_v = v(out)
let tail_v = v(xpair.tail)
let mirror_v = v(mirror)
let nbias_v = v(nbias)
let out1_v = v(out1)
let tail_ua = -i(vddp)*1e6
let offset_mv = (v(vn) - v(vp))*1000
echo "vp_v = $&vp_v"
echo "vn_v = $&vn_v"
echo "out_v = $&out_v"
echo "tail_v = $&tail_v"
echo "mirror_v = $&mirror_v"
echo "nbias_v = $&nbias_v"
echo "out1_v = $&out1_v"
echo "tail_ua = $&tail_ua"
echo "offset_mv = $&offset_mv"

* take the gain of each stage at 1 Hz
ac lin 1 1 1
let ad1 = abs(v(out1))
let a0 = abs(v(out))
echo "ad1 = $&ad1"
echo "a0 = $&a0"

* take the open-loop gain at 1 kHz for the dominant pole
ac lin 1 1k 1k
let a_1k = abs(v(out))
echo "a_1k = $&a_1k"

* read the resistance at OUT1 with the inputs still
alter vin ac = 0
alter itest1 ac = 1
ac lin 1 1 1
let rout1 = abs(v(out1))
echo "rout1 = $&rout1"

* read the resistance at OUT with OUT1 still
alter itest1 ac = 0
alter itest2 ac = 1
ac lin 1 1 1
let rout2 = abs(v(out))
let a2_out1 = abs(v(out1))
echo "rout2 = $&rout2"
echo "out1_from_out = $&a2_out1"

* move both inputs for the tail and the mirror
alter itest2 ac = 0
alter vcmac ac = 1
ac lin 1 1 1
let cm_tail = abs(v(xpair.tail))
let cm_mirror = abs(v(mirror))
let cm_current = abs(i(vddp))
let cm_out1 = abs(v(out1))
echo "cm_tail = $&cm_tail"
echo "cm_mirror = $&cm_mirror"
echo "cm_current = $&cm_current"
echo "cm_out1 = $&cm_out1"

* refer the noise at 10 kHz to VP
alter vcmac ac = 0
alter vin ac = 1
* The single-point sweep leaves its spectrum as the current plot.
noise v(out) vin lin 1 10k 10k
let input_nv_rthz = inoise_spectrum*1e9
echo "input_nv_rthz = $&input_nv_rthz"
.endc

.end
