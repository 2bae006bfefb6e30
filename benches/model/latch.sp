* Lervane model fit, latch centre

.include <<header>>
.include <<netlist>>

* supplies
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}

* INN at mid-supply
VINN INNS 0 {vdd/2}
RINN INNS INN 1k
CINN INN 0 10p

* INP ramps -3 mV to +3 mV over 60 strobes and back over another 60, 0.1 mV a strobe
* The sources, strobe and loads are those of the latch testbench. Only the ramp is shorter and
* finer, because a nominal latch flips within a few tenths of a millivolt of zero.
VINP INPS 0 pwl(0 {vdd/2-0.003} 0.5u {vdd/2-0.003} 60.5u {vdd/2+0.003} 120.5u {vdd/2-0.003})
RINP INPS INP 1k
CINP INP 0 10p

* strobe through its level shifter, rising at 0.5 us + n us
VCLK CLKS 0 pulse(0 {vdd_core} 0.5u 2n 2n 498n 1u)
RCLK CLKS CLKL 50
XUP CLKL CLK CLKB VDDL VDD 0 level_up

XDUT INP INN CLK Q QB VDD 0 strongarm_latch
XDOWN Q DECISION VDDL 0 level_down
CDEC DECISION 0 5f

.control
save v(q) v(inps) v(inns) v(vdd)
tran 50n 120.8u 0 10n

* find both flips and read the input at their strobes
let half = v(vdd)[0] / 2
let vin = v(inps) - v(inns)
let trise = -1
let tfall = -1
meas tran trise when v(q)=$&half rise=1 td=1.4u
meas tran tfall when v(q)=$&half fall=1 td=61u
if trise < 0
  echo "no rising decision flip within the ramp"
  quit 1
end
if tfall < 0
  echo "no falling decision flip within the ramp"
  quit 1
end
let rise_strobe = 0.5u + floor((trise - 0.5u) / 1u) * 1u
let fall_strobe = 0.5u + floor((tfall - 0.5u) / 1u) * 1u
let vrise = 1
let vfall = 1
meas tran vrise find vin at=$&rise_strobe
meas tran vfall find vin at=$&fall_strobe
if abs(vrise) > 0.01
  echo "no input found at the rising strobe"
  quit 1
end
if abs(vfall) > 0.01
  echo "no input found at the falling strobe"
  quit 1
end

* print the centre of the two flips
let latch_rise_mv = vrise * 1000
let latch_fall_mv = vfall * 1000
let latch_centre_mv = (vrise + vfall) * 500
echo "latch_rise_mv = $&latch_rise_mv"
echo "latch_fall_mv = $&latch_fall_mv"
echo "latch_centre_mv = $&latch_centre_mv"
.endc

.end
