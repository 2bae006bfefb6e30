* Lervane amplifier input common-mode window

* power the circuit
VDD VDD 0 {vdd}
IREF VDD IREF 5u

* drive the common mode and VP
VCM CM 0 {vdd/2}
VIN VP CM dc 0 ac 1

* hold OUT with a DC servo
* The servo keeps OUT at VDD/2 at any common mode. Its 1e9 s time constant leaves the loop open
* at 10 Hz, where the gain is read.
VHALF HALF 0 {vdd/2}
EERR ERROR 0 OUT HALF 1
RSERVO ERROR HOLD 1g
CSERVO HOLD 0 1
ESERVO VN CM HOLD 0 1

* build the amplifier
XBIAS IREF NBIAS 0 VDD 0 bias_mirrors
XPAIR VP VN OUT1 NBIAS VDD 0 diff_pair
XSTAGE OUT1 OUT NBIAS VDD VDD 0 second_stage

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) v(vn) v(vdd) v(half) v(xpair.tail) v(xpair.mirror) v(nbias)

* read the headroom nodes at VDD/2
* TAIL and MIRROR are labelled in the drawn pair, so these survive extraction. The hand formula
* of the window adds the thresholds of M1 and M5, which the model supplies.
op
let vgs1_v = v(vn) - v(xpair.tail)
let tail_v = v(xpair.tail)
let vsg3_v = v(vdd) - v(xpair.mirror)
let nbias_v = v(nbias)
echo "vgs1_v = $&vgs1_v"
echo "tail_v = $&tail_v"
echo "vsg3_v = $&vsg3_v"
echo "nbias_v = $&nbias_v"
let supply_op = v(vdd)
let half_op = v(half)
set supply_text = $&supply_op
set half_text = $&half_op

* measure the gain at VDD/2
* Keep every scalar in the const plot, because each ac run opens a new plot that hides the old one.
setplot const
let supply = $supply_text
let middle = $half_text
let spacing = 0.01
ac lin 1 10 10
let gain_ac = db(v(out))
set gain_text = $&gain_ac
setplot const
let gain_mid = $gain_text
echo "gain_mid_db = $&gain_mid"

* walk down in 10 mV steps to the first point 1 dB off
* Stop there, because the servo loses the operating point once the tail collapses. The gain
* first rises as the tail leaves saturation, so a point 1 dB high ends the window too.
let low_v = 0
let cm_last = middle
let gain_last = gain_mid
while cm_last > 0.3
  let cm_now = cm_last - spacing
  alter vcm dc = $&cm_now
  ac lin 1 10 10
  let gain_ac = db(v(out))
  set gain_text = $&gain_ac
  setplot const
  let gain_now = $gain_text
  let departure_now = abs(gain_now - gain_mid)
  if departure_now > 1
    let departure_last = abs(gain_last - gain_mid)
    let low_v = cm_last - spacing*(1 - departure_last)/(departure_now - departure_last)
    break
  end
  let cm_last = cm_now
  let gain_last = gain_now
end

* walk up the same way
let high_v = 0
let cm_last = middle
let gain_last = gain_mid
while cm_last < supply
  let cm_now = cm_last + spacing
  alter vcm dc = $&cm_now
  ac lin 1 10 10
  let gain_ac = db(v(out))
  set gain_text = $&gain_ac
  setplot const
  let gain_now = $gain_text
  let departure_now = abs(gain_now - gain_mid)
  if departure_now > 1
    let departure_last = abs(gain_last - gain_mid)
    let high_v = cm_last + spacing*(1 - departure_last)/(departure_now - departure_last)
    break
  end
  let cm_last = cm_now
  let gain_last = gain_now
end

* print the edges found
if low_v > 0
  echo "low_v = $&low_v"
end
if high_v > 0
  echo "high_v = $&high_v"
end
.endc

.end
