* Level shifter down delay and output levels

* supplies
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}

* drive A with a VDD swing through an inverter sized as the latch's SR output, high from 1 us to 3 us
VA AS 0 pulse({vdd} 0 1u 2n 2n 2u 10u)
RA AS AB 50
XDN A AB 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDP A AB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XDUT A Y VDDL 0 level_down

* load Y with the logic's input and its wire
CY Y 0 5f

.control
save v(a) v(y) v(vdd) v(vddl)
tran 0.1n 5u 0 1n

* time both edges of Y from A
let rail = v(vddl)[0]
let half = v(vdd)[0] / 2
let low_half = rail / 2
let a_rise = -1
let a_fall = -1
let y_rise = -1
let y_fall = -1
meas tran a_rise when v(a)=$&half rise=1
meas tran a_fall when v(a)=$&half fall=1
meas tran y_rise when v(y)=$&low_half rise=1
meas tran y_fall when v(y)=$&low_half fall=1
if a_rise < 0 or a_fall < 0 or y_rise < a_rise or y_fall < a_fall
  echo "level_down: an edge of A or Y is missing"
  quit 1
end
let delay_rise_ns = (y_rise - a_rise) * 1e9
let delay_fall_ns = (y_fall - a_fall) * 1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"

* read Y against VDDL and ground late in each state
let y_high = -1
let y_low = -1
meas tran y_high find v(y) at=2.9u
meas tran y_low find v(y) at=4.9u
* A level that settled a few nV below ground is still a level, so only the -1 left by a failed measure counts as missing.
if y_high < -0.5 or y_low < -0.5
  echo "level_down: an output level is missing"
  quit 1
end
let level_error_mv = max(abs(rail - y_high), abs(y_low)) * 1000
echo "level_error_mv = $&level_error_mv"
.endc

.end
