* Lervane incremental gain over the output range

.include $ROOT/cells/front_end.sp

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* inject Vd/2 on each side
* EDN copies the swept half of Vd onto the other pin.
VDP BRP ARMP dc 0
EDN ARMN BRN BRP ARMP 1

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) v(brp) v(armp)

* sweep Vd from -110 to +110 mV
dc vdp -0.055 0.055 0.00025
let vd = 2*(v(brp) - v(armp))
let slope = deriv(v(out))/deriv(vd)
wrdata linearity.dat vd v(out) slope

* take the worst deviation from 0.3 to 2.7 V
let inside = (v(out) ge 0.3) * (v(out) le 2.7)
let deviation = abs(slope/16 - 1)*100*inside
let points = mean(inside)*length(inside)
let lowest = vecmin(v(out))
let highest = vecmax(v(out))
echo "points_inside = $&points"

* print only a sweep that spans the range
if (points > 100) & (lowest < 0.3) & (highest > 2.7)
  let gain_deviation_pct = vecmax(deviation)
  echo "gain_deviation_pct = $&gain_deviation_pct"
end
.endc

.end
