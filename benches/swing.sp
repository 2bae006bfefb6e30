* Lervane output swing into the load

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
save v(out) v(brp) v(armp) v(vdd)

* sweep Vd from -140 to +140 mV, past both rails
dc vdp -0.07 0.07 0.0001
let vd = 2*(v(brp) - v(armp))
let supply = mean(v(vdd))

* fit the line on OUT from VDD/2 - 0.5 V to VDD/2 + 0.5 V
let fit = (v(out) ge supply/2 - 0.5) * (v(out) le supply/2 + 0.5)
let fit_points = mean(fit)*length(fit)
let mean_vd = mean(fit*vd)/mean(fit)
let mean_out = mean(fit*v(out))/mean(fit)
let fit_gain = mean(fit*(vd - mean_vd)*(v(out) - mean_out))/mean(fit*(vd - mean_vd)*(vd - mean_vd))
let fit_ref = mean_out - fit_gain*mean_vd
let ideal = fit_ref + fit_gain*vd
wrdata swing.dat vd v(out) ideal
echo "fit_points = $&fit_points"
echo "fit_gain = $&fit_gain"
echo "fit_ref_v = $&fit_ref"

* mark points off the line by more than 1 % of the ideal distance from REF
* The fitted points are left out, because the band closes to zero at REF.
let band = 0.01*abs(ideal - fit_ref)
let off_line = (abs(v(out) - ideal) gt band) * (1 - fit)
let off_low = off_line * (ideal lt fit_ref)
let off_high = off_line * (ideal gt fit_ref)

* keep the run of points between the nearest misses on each side
let last_low_miss = vecmax(off_low*vd - (1 - off_low))
let first_high_miss = vecmin(off_high*vd + (1 - off_high))
let within = (vd gt last_low_miss) * (vd lt first_high_miss)
let swing_low_v = vecmin(within*v(out) + (1 - within)*10)
let swing_high_v = vecmax(within*v(out) - (1 - within)*10)
let swing_high_margin_v = supply - swing_high_v

* print only a sweep that leaves the line on both sides, about a line of gain 16
let missed_both = (last_low_miss gt -1) * (first_high_miss lt 1)
let gain_near = (fit_gain gt 14.4) * (fit_gain lt 17.6)
if missed_both & gain_near & (fit_points > 20)
  echo "swing_low_v = $&swing_low_v"
  echo "swing_high_v = $&swing_high_v"
  echo "swing_high_margin_v = $&swing_high_margin_v"
end
.endc

.end
