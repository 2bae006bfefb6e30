* Level shifter up delay and output levels

* supplies
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}

* drive A from the logic's 1 kOhm output with 2 ns edges, high from 1 us to 3 us
VA AS 0 pulse(0 {vdd_core} 1u 2n 2n 2u 10u)
RA AS A 1k

XDUT A Y YB VDDL VDD 0 level_up

* load Y and YB with the gates of input_short, the largest of the nine loads
* The switch's channel sits at the bridge's common mode, held here at VDD/2.
VCM CM 0 {vdd/2}
XLN CM Y CM 0 sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XLP CM YB CM VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

.control
save v(a) v(y) v(yb) v(vdd) v(vddl)
tran 0.2n 5u 0 2n

* time both edges of Y from A
let high = v(vdd)[0]
let low_half = v(vddl)[0] / 2
let half = high / 2
let a_rise = -1
let a_fall = -1
let y_rise = -1
let y_fall = -1
meas tran a_rise when v(a)=$&low_half rise=1
meas tran a_fall when v(a)=$&low_half fall=1
meas tran y_rise when v(y)=$&half rise=1
meas tran y_fall when v(y)=$&half fall=1
if a_rise < 0 or a_fall < 0 or y_rise < a_rise or y_fall < a_fall
  echo "level_up: an edge of A or Y is missing"
  quit 1
end
let delay_rise_ns = (y_rise - a_rise) * 1e9
let delay_fall_ns = (y_fall - a_fall) * 1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"

* read both outputs against the rails late in each state
let y_high = -1
let yb_low = -1
let y_low = -1
let yb_high = -1
meas tran y_high find v(y) at=2.9u
meas tran yb_low find v(yb) at=2.9u
meas tran y_low find v(y) at=4.9u
meas tran yb_high find v(yb) at=4.9u
* A level that settled a few nV below ground is still a level, so only the -1 left by a failed measure counts as missing.
if y_high < -0.5 or yb_low < -0.5 or y_low < -0.5 or yb_high < -0.5
  echo "level_up: an output level is missing"
  quit 1
end
let level_error_mv = max(max(abs(high - y_high), abs(yb_low)), max(abs(y_low), abs(high - yb_high))) * 1000
echo "level_error_mv = $&level_error_mv"
.endc

.end
