* Lervane amplifier input common-mode window in the front end

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* drive both bridge pins from one common mode
* Each pin sees the bridge's 1 kOhm. The array carries the common mode to VP and VN at about
* 16/17 of its value, and the loop holds OUT at REF, so the pair sees the common mode alone.
VCM CM 0 {vdd/2}
RBP CM BRP 1k
RBN CM BRN 1k

* cut the loop at OUT
* benches/open_loop.py writes front_end_open, whose second stage drives OUTA.
XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 OUTA front_end_open
VINJ OUT OUTA dc 0 ac 0
IINJ 0 OUT dc 0 ac 0

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) i(vinj) v(vdd) v(xfe.vp) v(xfe.vn)

* read the supply once
op
let supply_op = v(vdd)
set supply_text = $&supply_op

* walk from mid-supply down, then up, to the first point 1 dB off
* The loop gain is Tian's at 10 Hz, where it equals its DC value within 0.01 dB. It carries the
* array's feedback factor, which does not move with the common mode, so a 1 dB change of the loop
* gain is a 1 dB change of the amplifier's open-loop gain. A walk stops there, because the loop
* loses its operating point once the tail collapses. The gain first rises as the tail leaves
* saturation, so a point 1 dB high ends the window too. Scalars are kept in the const plot and
* passed between plots as text, because each analysis opens a new plot that hides the old one.
setplot const
let supply = $supply_text
let spacing = 0.04
let low_v = 0
let high_v = 0
let loop_mid = 0
let pair_mid = 0
let loop_last = 0
let pair_last = 0
let direction = 0
let bridge_now = supply / 2
while direction < 2
  alter vcm dc = $&bridge_now
  alter vinj ac = 0
  alter iinj ac = 0
  op
  let pair_op = (v(xfe.vp) + v(xfe.vn)) / 2
  set pair_text = $&pair_op

  * inject a voltage, then a current
  alter vinj ac = 1
  ac lin 1 10 10
  let vv_re = real(v(out))
  let vv_im = imag(v(out))
  let iv_re = real(i(vinj))
  let iv_im = imag(i(vinj))
  set vv_text = ( $&vv_re $&vv_im $&iv_re $&iv_im )
  alter vinj ac = 0
  alter iinj ac = 1
  ac lin 1 10 10
  let vv = $vv_text[0] + j($vv_text[1])
  let iv = $vv_text[2] + j($vv_text[3])
  let vi = v(out)
  let ii = i(vinj)
  let denominator = 2*(iv*vi - vv*ii) + vv + ii
  let loop_ac = db(-1/(1 - 1/denominator))
  set loop_text = $&loop_ac

  setplot const
  let pair_now = $pair_text
  let loop_now = $loop_text
  if direction = 0
    let loop_mid = loop_now
    let pair_mid = pair_now
    let direction = -1
  else
    let departure_now = abs(loop_now - loop_mid)
    if departure_now > 1
      let departure_last = abs(loop_last - loop_mid)
      let edge = pair_last + (pair_now - pair_last) * (1 - departure_last) / (departure_now - departure_last)
      if direction < 0
        let low_v = edge
      else
        let high_v = edge
      end
    end
    let bridge_next = bridge_now + direction * spacing
    let walking = 1
    if departure_now > 1
      let walking = 0
    end
    if bridge_next < 0.1
      let walking = 0
    end
    if bridge_next > supply - 0.1
      let walking = 0
    end
    if walking = 0
      let direction = direction + 2
      let loop_now = loop_mid
      let pair_now = pair_mid
      let bridge_now = supply / 2
    end
  end
  let loop_last = loop_now
  let pair_last = pair_now
  let bridge_now = bridge_now + direction * spacing
end

* print the gain at mid-supply and the edges found
echo "loop_mid_db = $&loop_mid"
echo "pair_mid_v = $&pair_mid"
if low_v > 0
  echo "low_v = $&low_v"
end
if high_v > 0
  echo "high_v = $&high_v"
end
.endc

.end
