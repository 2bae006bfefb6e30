* StrongARM latch input offset

* supplies
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}

* INN at mid-supply
VINN INNS 0 {vdd/2}
RINN INNS INN 1k
CINN INN 0 10p

* INP ramps -20 mV to +20 mV over 200 strobes and back over another 200, 0.2 mV a strobe
VINP INPS 0 pwl(0 {vdd/2-0.02} 0.5u {vdd/2-0.02} 200.5u {vdd/2+0.02} 400.5u {vdd/2-0.02})
RINP INPS INP 1k
CINP INP 0 10p

* strobe through its level shifter, rising at 0.5 us + n us
VCLK CLKS 0 pulse(0 {vdd_core} 0.5u 2n 2n 498n 1u)
RCLK CLKS CLKL 50
XUP CLKL CLK CLKB VDDL VDD 0 level_up

XDUT INP INN CLK Q QB VDD 0 strongarm_latch
XDOWN Q DECISION VDDL 0 level_down
XWD DECISION 0 cparasitic c=5f

.control
save v(q) v(inps) v(inns) v(vdd)

* Keep the step under 10 ns through precharge. With longer steps, three runs in
* about fifty stopped with 'timestep too small' at the start of a strobe edge.
tran 50n 400.8u 0 10n

* find the first rise of Q after the first strobe has cleared it
let half = v(vdd)[0] / 2
let vin = v(inps) - v(inns)
let tflip = -1
meas tran tflip when v(q)=$&half rise=1 td=1.4u
if tflip < 0
  echo "no rising decision flip within the ramp"
  quit 1
end

* read the input at the strobe that flipped
let flip_strobe = floor((tflip - 0.5u) / 1u) + 1
let tstrobe = 0.5u + (flip_strobe - 1) * 1u
let vflip = 1
meas tran vflip find vin at=$&tstrobe
if abs(vflip) > 0.1
  echo "no input found at the rising strobe"
  quit 1
end

* find the first fall of Q on the way back down
let tfall = -1
meas tran tfall when v(q)=$&half fall=1 td=201u
if tfall < 0
  echo "no falling decision flip within the ramp"
  quit 1
end
let fall_strobe = floor((tfall - 0.5u) / 1u) + 1
let tstrobe_fall = 0.5u + (fall_strobe - 1) * 1u
let vfall = 1
meas tran vfall find vin at=$&tstrobe_fall
if abs(vfall) > 0.1
  echo "no input found at the falling strobe"
  quit 1
end

* print both flip points, the hysteresis between them and their centre
let offset_mv = vflip * 1000
let offset_falling_mv = vfall * 1000
let hysteresis_mv = offset_mv - offset_falling_mv
let offset_centre_mv = (offset_mv + offset_falling_mv) / 2
echo "offset_mv = $&offset_mv"
echo "offset_falling_mv = $&offset_falling_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_centre_mv = $&offset_centre_mv"
echo "flip_strobe = $&flip_strobe"
echo "fall_strobe = $&fall_strobe"
.endc

.end
